// =====================================================================
// tb_power.sv : conv_ctrl activity at a steady hit rate
// =====================================================================

`timescale 1ps / 1fs

module tb_power;

  localparam real T_REF     = 4000.0;   // ps
  localparam real REF_PHASE = 1234.5;   // first REFCLK rise
  localparam real T_START   = 300000.0; // ps, window start

  // -------------------------------------------------------------------
  // Core model, latch outputs at a fixed level while open, and the logic
  // -------------------------------------------------------------------

  logic        EN     = 1'b0;
  logic        HIT    = 1'b0;
  logic        REFCLK = 1'b0;
  logic        rclk;
  logic        lrst_n;
  logic        hitc;
  logic        ga;
  logic        gb;
  logic        div;
  logic [8:0]  qa;
  logic [7:0]  ja;
  logic [8:0]  qb;
  logic [7:0]  jb;
  logic        opena;
  logic        openb;
  logic        TS_VALID;
  logic [13:0] TS_OFFSET;
  logic [15:0] CAL;
  logic        READY;
  logic [7:0]  MISS;

  core_model core (
    .EN(EN), .HIT(HIT), .REFCLK(REFCLK), .opena(opena), .openb(openb),
    .rclk(rclk), .lrst_n(lrst_n), .hitc(hitc), .ga(ga), .gb(gb), .div(div),
    .qa(qa), .ja(ja), .qb(qb), .jb(jb)
  );

  conv_ctrl dut (
    .rclk(rclk), .lrst_n(lrst_n), .hitc(hitc), .ga(ga), .gb(gb), .div(div),
    .qa(qa), .ja(ja), .qb(qb), .jb(jb),
    .opena(opena), .openb(openb), .TS_VALID(TS_VALID), .TS_OFFSET(TS_OFFSET),
    .CAL(CAL), .READY(READY), .MISS(MISS)
  );

  initial begin
    #(REF_PHASE);
    forever begin
      REFCLK = 1'b1;
      #(T_REF / 2.0);
      REFCLK = 1'b0;
      #(T_REF / 2.0);
    end
  end

  integer stamps = 0;

  always @(negedge rclk) if (TS_VALID === 1'b1) stamps = stamps + 1;

  // -------------------------------------------------------------------
  // Run: +rate=hits per us, +window=ns, +vcd=file, +open_level=1 or x
  // for the level the latch outputs take while their bank is open
  // -------------------------------------------------------------------

  real    rate;
  real    window;
  string  dump;
  string  level;
  integer seed = 3;
  integer hits = 0;
  real    t_hit;

  // The dump starts at time zero, so that a replay of it on the netlist
  // leaves reset as the run did; the window starts at T_START
  initial begin : run
    if (!$value$plusargs("rate=%f", rate))               rate        = 0.0;
    if (!$value$plusargs("window=%f", window))           window      = 2000.0;
    if (!$value$plusargs("vcd=%s", dump))                dump        = "conv_ctrl_power.vcd";
    if (!$value$plusargs("open_level=%s", level))        level       = "0";
    core.lsb        = 30.0;
    core.open_level = (level == "1") ? 1'b1 : (level == "x") ? 1'bx : 1'b0;
    core.seed       = 5;
    $dumpfile(dump);
    $dumpvars(0, dut.rclk, dut.lrst_n, dut.hitc, dut.ga, dut.gb, dut.div,
              dut.qa, dut.ja, dut.qb, dut.jb);

    #(20000.0);
    EN = 1'b1;
    @(posedge READY);
    repeat (10) @(posedge rclk);

    // hits one interval apart, each at a random phase within a reference
    // period, from before the window to its end, so that the window sees
    // a steady rate
    if (rate > 0.0)
      fork
        begin : hit_train
          t_hit = $realtime;
          forever begin
            #(t_hit + $itor(($random(seed) & 32'h7fff_ffff) % 4000) - $realtime);
            HIT = 1'b1;
            if ($realtime >= T_START && $realtime < T_START + window * 1000.0) hits = hits + 1;
            #(2000.0);
            HIT = 1'b0;
            t_hit = t_hit + 1.0e6 / rate;
          end
        end
      join_none

    #(T_START + window * 1000.0 - $realtime);
    $display("skip_ns = %0.1f", T_START / 1000.0);
    $display("window_ns = %0.1f", window);
    $display("hits = %0d", hits);
    $display("stamps = %0d", stamps);
    $display("miss = %0d", MISS);
    $finish;
  end

endmodule
