// =====================================================================
// conv_ctrl_windows.sv : prints the logic's coarse switch points
// =====================================================================

`timescale 1ns / 1ps

module conv_ctrl_windows;

  logic        clock = 1'b0;
  logic [8:0]  code = '0;
  logic [7:0]  johnson = '0;

  conv_ctrl ctrl (
    .rclk (clock), .lrst_n (1'b0), .hitc (1'b0), .ga (1'b1), .gb (1'b1), .div (1'b0),
    .qa (code), .ja (johnson), .qb (code), .jb (johnson),
    .opena (), .openb (), .TS_VALID (), .TS_OFFSET (), .CAL (), .READY (), .MISS ()
  );

  initial begin
    $display("first_jp = %0d", ctrl.FIRST_JP);
    $display("first_jl = %0d", ctrl.FIRST_JL);
    $finish;
  end

endmodule
