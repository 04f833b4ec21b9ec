// =====================================================================
// conv_ctrl_cosim.sv : conv_ctrl as loaded by ngspice d_cosim
// =====================================================================

`timescale 1ns / 1ps

module conv_ctrl_cosim (
  input  wire        rclk,
  input  wire        lrst_n,
  input  wire        hitc,
  input  wire        ga,
  input  wire        gb,
  input  wire        div,
  input  wire [8:0]  qa,
  input  wire [7:0]  ja,
  input  wire [8:0]  qb,
  input  wire [7:0]  jb,
  output wire        opena,
  output wire        openb,
  output wire        TS_VALID,
  output wire [13:0] TS_OFFSET,
  output wire [15:0] CAL,
  output wire        READY,
  output wire [7:0]  MISS
);

  // Icarus sees no edge on a reset held low from time zero: the reset
  // input reads high for the first picosecond, so a low lrst_n falls then
  reg power_on = 1'b0;

  initial #0.001 power_on = 1'b1;

  // A bridge input between its thresholds reads x, and 0-x-1 would be two
  // rising edges: clocks and the reset take x as low
  wire rclk_clean   = (rclk === 1'b1);
  wire lrst_n_clean = !power_on || (lrst_n === 1'b1);
  wire hitc_clean   = (hitc === 1'b1);
  wire ga_clean     = (ga === 1'b1);
  wire gb_clean     = (gb === 1'b1);
  wire div_clean    = (div === 1'b1);

  conv_ctrl ctrl (
    .rclk      (rclk_clean),
    .lrst_n    (lrst_n_clean),
    .hitc      (hitc_clean),
    .ga        (ga_clean),
    .gb        (gb_clean),
    .div       (div_clean),
    .qa        (qa),
    .ja        (ja),
    .qb        (qb),
    .jb        (jb),
    .opena     (opena),
    .openb     (openb),
    .TS_VALID  (TS_VALID),
    .TS_OFFSET (TS_OFFSET),
    .CAL       (CAL),
    .READY     (READY),
    .MISS      (MISS)
  );

  // Activity for the Liberty power figure, on +vcd
  initial
    if ($test$plusargs("vcd")) begin
      $dumpfile("conv_ctrl.vcd");
      $dumpvars(0, ctrl);
    end

endmodule
