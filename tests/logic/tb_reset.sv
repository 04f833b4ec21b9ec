// =====================================================================
// tb_reset.sv : conv_ctrl outputs known from reset on
// =====================================================================

`timescale 1ps / 1fs

module tb_reset;

  logic        rclk   = 1'bx;
  logic        lrst_n = 1'bx;
  logic        hitc   = 1'bx;
  logic        ga     = 1'bx;
  logic        gb     = 1'bx;
  logic        div    = 1'bx;
  logic [8:0]  qa     = 'x;
  logic [7:0]  ja     = 'x;
  logic [8:0]  qb     = 'x;
  logic [7:0]  jb     = 'x;
  logic        opena;
  logic        openb;
  logic        TS_VALID;
  logic [13:0] TS_OFFSET;
  logic [15:0] CAL;
  logic        READY;
  logic [7:0]  MISS;

  conv_ctrl dut (
    .rclk(rclk), .lrst_n(lrst_n), .hitc(hitc), .ga(ga), .gb(gb), .div(div),
    .qa(qa), .ja(ja), .qb(qb), .jb(jb),
    .opena(opena), .openb(openb), .TS_VALID(TS_VALID), .TS_OFFSET(TS_OFFSET),
    .CAL(CAL), .READY(READY), .MISS(MISS)
  );

  integer unknowns = 0;
  integer samples  = 0;
  logic   running  = 1'b0;

  // every output bit, at every sample
  task automatic sample_outputs(input string when);
    logic [43:0] outputs;
    outputs  = {opena, openb, TS_VALID, TS_OFFSET, CAL, READY, MISS};
    samples  = samples + 1;
    for (int i = 0; i < 44; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknowns = unknowns + 1;
        $display("unknown output bit %0d at %0.1f ps (%s)", i, $realtime, when);
      end
  endtask

  // Clocks as the core gives them; bank contents stay unknown throughout
  initial begin
    wait (running);
    rclk = 1'b0;
    div  = 1'b0;
    gb   = 1'b1;
    ga   = 1'b0;
    hitc = 1'b0;
    fork
      forever begin
        #(2000.0) rclk = ~rclk;
      end
      forever begin
        #(1100.0) div = ~div;
      end
      forever begin
        @(posedge rclk);
        #(150.0) gb = 1'b0;
        @(negedge rclk);
        #(300.0) gb = 1'b1;
      end
    join
  end

  initial begin
    // reset with every input unknown, clocks included
    #(1000.0);
    lrst_n = 1'b0;
    #(1.0);
    sample_outputs("reset, inputs unknown");

    running = 1'b1;
    repeat (5) begin
      #(1000.0);
      sample_outputs("reset, clocks running");
    end

    lrst_n = 1'b1;
    repeat (100) begin
      @(posedge rclk or negedge rclk);
      #(100.0);
      sample_outputs("after reset");
    end

    // reset again while running
    #(777.0);
    lrst_n = 1'b0;
    #(1.0);
    sample_outputs("second reset");
    #(3000.0);
    lrst_n = 1'b1;
    repeat (40) begin
      @(posedge rclk or negedge rclk);
      #(100.0);
      sample_outputs("after second reset");
    end

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
