// =====================================================================
// tb_conv_ctrl.sv : self-checking testbench of conv_ctrl on the core model
// =====================================================================

`timescale 1ps / 1fs

module tb_conv_ctrl;

  localparam real    T_REF     = 4000.0;   // ps
  localparam real    REF_PHASE = 1234.5;   // first REFCLK rise
  localparam integer LATENCY   = 20;       // rclk cycles from edge k to TS_VALID
  localparam integer MAX_HITS  = 8192;
  localparam integer MAX_EDGES = 1 << 17;

  // -------------------------------------------------------------------
  // Core model and logic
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

  // -------------------------------------------------------------------
  // Records
  // -------------------------------------------------------------------

  integer failures = 0;
  integer checks   = 0;
  integer seed     = 7;
  string  config_name;

  // REFCLK pin time of every rclk rising edge
  real    edge_time [0:MAX_EDGES-1];
  integer edges = 0;

  always @(posedge rclk) begin
    edge_time[edges % MAX_EDGES] = $realtime - core.rx_delay - core.clk_delay;
    edges = edges + 1;
  end

  // Hit edges: 1 must be stamped, 0 must not, 2 either
  real    hit_time    [0:MAX_HITS-1];
  integer hit_expect  [0:MAX_HITS-1];
  logic   hit_counted [0:MAX_HITS-1];
  logic   hit_stamped [0:MAX_HITS-1];
  integer hits = 0;
  integer first_hit = 0;           // first hit of the running wake
  real    rearm_time;
  real    worst_error = 0.0;       // LSB, over the whole run
  real    config_worst = 0.0;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL %s t=%0.1f ps: %s", config_name, $realtime, what);
  endtask

  task automatic check(input logic ok, input string what);
    checks = checks + 1;
    if (!ok) fail(what);
  endtask

  function automatic integer draw(input integer range);
    integer r;
    r    = $random(seed);
    draw = (r & 32'h7fff_ffff) % range;
  endfunction

  function automatic real magnitude(input real x);
    magnitude = (x < 0.0) ? -x : x;
  endfunction

  function automatic real fmod(input real x, input real m);
    fmod = x - m * $floor(x / m);
  endfunction

  // -------------------------------------------------------------------
  // Stamp checker
  // -------------------------------------------------------------------

  // Outputs read mid-cycle, while TS_VALID is high, as a receiver would
  always @(negedge rclk) if (TS_VALID === 1'b1) begin : stamp_check
    integer k;
    integer best;
    real    t_k;
    real    t_est;
    real    distance;
    real    error;
    real    expected_cal;
    k     = edges - 1 - LATENCY;
    t_k   = edge_time[k % MAX_EDGES];
    t_est = t_k - $itor(TS_OFFSET) * T_REF / 4096.0;
    best  = -1;
    for (int i = first_hit; i < hits; i++)
      if (hit_counted[i] && (best < 0 || magnitude(hit_time[i] - t_est) < distance)) begin
        best     = i;
        distance = magnitude(hit_time[i] - t_est);
      end
    checks = checks + 1;
    if (best < 0 || distance > 1000.0)
      fail($sformatf("stamp %0d at edge %0d matches no hit", TS_OFFSET, k));
    else if (hit_expect[best] == 0)
      fail($sformatf("hit %0d at %0.1f must not be stamped", best, hit_time[best]));
    else if (hit_stamped[best])
      fail($sformatf("hit %0d stamped twice", best));
    else begin
      hit_stamped[best] = 1'b1;
      error = (t_est - hit_time[best]) / core.lsb;
      if (magnitude(error) > worst_error)  worst_error  = magnitude(error);
      if (magnitude(error) > config_worst) config_worst = magnitude(error);
      if (magnitude(error) > 1.5)
        fail($sformatf("hit %0d error %0.3f LSB (offset %0d, edge %0d)", best, error, TS_OFFSET, k));
      expected_cal = 8.0 * T_REF / core.lsb;
      check(magnitude($itor(CAL) - expected_cal) <= 1.5,
            $sformatf("CAL %0d, expected %0.2f", CAL, expected_cal));
      exact_check(best, k);
    end
  end

  // The same arithmetic on the model's own state counts, bit for bit
  function automatic integer state_at(input real t_pin);
    state_at = $rtoi($floor(core.psi(t_pin + core.rx_delay + core.gate_delay)));
  endfunction

  task automatic exact_check(input integer hit, input integer k);
    integer s_a;
    integer s_before;
    integer s_k;
    integer s_cal;
    integer after;
    integer prior;
    integer cal;
    integer expected;
    s_a      = state_at(hit_time[hit]);
    s_before = state_at(edge_time[(k - 1) % MAX_EDGES]);
    s_k      = state_at(edge_time[k % MAX_EDGES]);
    s_cal    = state_at(edge_time[(k + 8) % MAX_EDGES]);
    after    = s_k - s_a;
    prior    = s_a - s_before;
    cal      = s_cal - s_k;
    check(after >= 0 && prior > 0,
          $sformatf("hit %0d: edge %0d is not the first sample after it (%0d, %0d)", hit, k, after, prior));
    if (after <= prior)
      expected = (32768 * after + cal / 2) / cal;
    else
      expected = 4096 - (32768 * prior + cal / 2) / cal;
    check(TS_OFFSET == expected && CAL == cal,
          $sformatf("hit %0d: TS_OFFSET %0d CAL %0d, expected %0d and %0d", hit, TS_OFFSET, CAL, expected, cal));
  endtask

  // -------------------------------------------------------------------
  // Stimulus
  // -------------------------------------------------------------------

  task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  function automatic real next_edge(input real t);
    next_edge = REF_PHASE + T_REF * $ceil((t - REF_PHASE) / T_REF);
  endfunction

  // Bank A closes rx_delay + gate_delay after the pin
  function automatic real close_phase(input real t_pin);
    close_phase = core.psi(t_pin + core.rx_delay + core.gate_delay);
  endfunction

  // Earliest time from t at which the ring phase at bank A's closing
  // reaches target modulo period (both in states)
  function automatic real at_phase(input real t, input real target, input real period);
    at_phase = t + fmod(target - close_phase(t), period) * core.lsb;
  endfunction

  task automatic hit_pulse(input real t, input real width, input integer expect_stamp);
    wait_until(t);
    HIT = 1'b1;
    hit_time[hits]    = $realtime;
    hit_expect[hits]  = expect_stamp;
    hit_counted[hits] = lrst_n;
    hit_stamped[hits] = 1'b0;
    hits = hits + 1;
    #(width);
    HIT = 1'b0;
  endtask

  task automatic wait_cycles(input integer n);
    repeat (n) @(posedge rclk);
  endtask

  // Move the coarse count to a few div periods before its wrap, while div
  // is high and the counter's clock enables have settled
  localparam integer COUNT_BITS = 5;

  logic [COUNT_BITS-1:0] wrap_gray;

  task automatic near_wrap(input integer periods_left);
    integer rise;
    integer target;
    // a netlist has no counter variables to move
    if ($test$plusargs("netlist")) return;
    @(posedge div);
    #(10.0);
    // an even shift keeps C's low bit, and so its relation to the copy
    wrap_gray = dut.count_gray;
    rise      = 0;
    for (int i = 0; i < COUNT_BITS; i++)
      rise = rise + ((^(wrap_gray >> i)) << i);
    target    = (1 << COUNT_BITS) - periods_left;
    rise      = (rise + ((target - rise + (1 << COUNT_BITS)) % (1 << COUNT_BITS) & ~1)) % (1 << COUNT_BITS);
    wrap_gray = COUNT_BITS'(rise ^ (rise >> 1));
    force dut.count_gray = wrap_gray;
    #(1.0);
    release dut.count_gray;
  endtask

  // -------------------------------------------------------------------
  // One wake: settings, wake-up cases, hits, accounting
  // -------------------------------------------------------------------

  // sweep: hits stepped across two reference periods; every_state: hits
  // near both ends of each state; specials: hits near reference edges,
  // F = 0/9, Johnson and counter changes; wake_cases: HIT high at EN (else
  // a pulse before READY); dead_cases: pulses in the dead time and at
  // re-arm, and a hit 12 periods after a stamp; clk_delay moves rclk and
  // hitc against the bank gates, hit_skew hitc against rclk; stamped 0
  // for a ring outside the logic's range, whose sweep hits are all dropped
  task automatic run_wake(
    input string  name,
    input real    lsb,
    input real    lambda,
    input real    jskew,
    input real    div_delay,
    input real    clk_delay,
    input real    hit_skew,
    input integer stamped,
    input integer sweep,
    input integer every_state,
    input logic   specials,
    input logic   wake_cases,
    input logic   dead_cases,
    input logic   long_pulse
  );
    real    t;
    real    t0;
    real    t_en;
    integer miss_start;
    integer stamps;
    integer counted;
    integer slot;
    integer miss_now;
    real    targets [0:5];

    config_name  = name;
    config_worst = 0.0;

    // sleep, then wake at a random REFCLK phase
    EN = 1'b0;
    #(30000.0 + $itor(draw(4000)));
    core.lsb       = lsb;
    core.lambda    = lambda;
    core.jskew     = jskew;
    core.div_delay = div_delay;
    core.clk_delay = clk_delay;
    core.hit_skew  = hit_skew;
    core.seed      = seed + 11;

    // every third wake releases lrst_n after the first div edge, so the
    // coarse counters miss it
    core.lrst_delay = (draw(3) == 0) ? core.ring_delay + (74.5 + $itor(draw(8))) * lsb * 18.0 : 900.0;
    first_hit      = hits;

    if (wake_cases) HIT = 1'b1;
    EN   = 1'b1;
    t_en = $realtime;

    if (wake_cases) begin
      // HIT high from before EN: no edge, no stamp, no miss
      @(posedge READY);
      wait_cycles(6);
      check(MISS == 8'd0, "HIT high at EN raised MISS");
      HIT = 1'b0;
      wait_cycles(4);
      check(MISS == 8'd0, "HIT falling after EN raised MISS");
    end else begin
      // a 1 ns pulse after lrst_n and before READY
      wait (lrst_n);
      hit_pulse($realtime + 1500.0, 1000.0, 0);
      check(READY == 1'b0, "pulse before READY came too late");
      @(posedge READY);
      wait_cycles(8);
      check(MISS == 8'd1, $sformatf("pulse before READY: MISS %0d, expected 1", MISS));
    end
    miss_start = MISS;

    wait_cycles(10);
    near_wrap(3 + draw(4));
    t0 = next_edge($realtime + 2.0 * T_REF);

    // hits stepped across two reference periods, 20 cycles apart
    for (int i = 0; i < sweep; i++) begin
      t = t0 + 2.0 * T_REF * $itor(i) / $itor(sweep) + $itor(draw(1000)) / 1000.0 * 37.0;
      hit_pulse(t, 2000.0, stamped);
      t0 = next_edge($realtime) + 19.0 * T_REF;
    end

    // two hits in every state, near both ends of it
    for (int f = 0; f < every_state; f++) begin
      hit_pulse(at_phase(t0, $itor(f % 18) + ((f < 18) ? 0.1 : 0.9), 18.0), 2000.0, 1);
      t0 = next_edge($realtime) + 19.0 * T_REF;
    end

    if (specials) begin
      // within one LSB of a reference edge
      foreach (targets[j]) targets[j] = 0.0;
      for (int j = -4; j <= 4; j++) begin
        t = t0 + 0.25 * $itor(j) * lsb;
        if (j == 0) t = t0;
        hit_pulse(t, 2000.0, 1);
        t0 = next_edge($realtime) + 19.0 * T_REF;
      end

      // near F = 0 and F = 9
      targets[0] = 17.95; targets[1] = 0.05; targets[2] = 0.5;
      targets[3] = 8.95;  targets[4] = 9.05; targets[5] = 9.5;
      foreach (targets[j]) begin
        hit_pulse(at_phase(t0, targets[j], 18.0), 2000.0, 1);
        t0 = next_edge($realtime) + 19.0 * T_REF;
      end

      // near the jp and jl changes
      targets[0] = 1.0 + lambda - 0.3;  targets[1] = 1.0 + lambda + 0.3;
      targets[2] = 1.0 + lambda;        targets[3] = 10.0 + lambda - 0.3;
      targets[4] = 10.0 + lambda + 0.3; targets[5] = 10.0 + lambda;
      foreach (targets[j]) begin
        hit_pulse(at_phase(t0, targets[j], 18.0), 2000.0, 1);
        t0 = next_edge($realtime) + 19.0 * T_REF;
      end

      // near the counter changes (jp 3->4 and 7->0), as div reaches the logic
      for (int j = 0; j < 6; j++) begin
        t = 18.0 * ((j < 3) ? 3.0 : 7.0) + 1.0 + lambda + div_delay / lsb + 0.5 * $itor(j % 3 - 1);
        hit_pulse(at_phase(t0, t, 144.0), 2000.0, 1);
        t0 = next_edge($realtime) + 19.0 * T_REF;
      end
    end

    if (dead_cases) begin
      for (int j = 0; j < 3; j++) begin
        // a 1 ns pulse in the dead time
        hit_pulse(t0 + 331.0 * $itor(j), 2000.0, 1);
        miss_now = MISS;
        hit_pulse($realtime + (3.0 + 2.0 * $itor(j)) * T_REF, 1000.0, 0);
        wait_cycles(6);
        check(MISS == 8'(miss_now + 1), "pulse in the dead time left MISS unchanged");
        t0 = next_edge($realtime) + 19.0 * T_REF;

        // a pulse at the re-arm instant, 50 ps early or late: bank A reopens
        // on rclk edge k+9, once sample k+8 has been read
        hit_pulse(t0 + 997.0 * $itor(j), 2000.0, 1);
        rearm_time = next_edge(hit_time[hits - 1]) + 9.0 * T_REF + core.rx_delay + core.clk_delay;
        fork
          begin
            @(posedge opena);
            check(magnitude($realtime - rearm_time) < 1.0,
                  $sformatf("bank A reopened %0.1f ps after edge k+9", $realtime - rearm_time));
          end
        join_none
        t = rearm_time + core.open_delay - core.rx_delay - core.gate_delay + 50.0 * $itor(j - 1);
        hit_pulse(t, 1000.0, 2);
        t0 = next_edge($realtime) + 19.0 * T_REF;
        hit_pulse(t0 + 1500.0, 2000.0, 1);
        t0 = next_edge($realtime) + 19.0 * T_REF;

        // a hit 12 reference periods after a stamped one
        hit_pulse(t0 + 1333.0 * $itor(j) + 11.0, 2000.0, 1);
        hit_pulse(hit_time[hits - 1] + 12.0 * T_REF, 2000.0, 1);
        t0 = next_edge($realtime) + 19.0 * T_REF;
      end
    end

    if (long_pulse) begin
      // HIT held for 30 cycles: re-arm waits for it to fall
      hit_pulse(t0 + 777.0, 30.0 * T_REF, 1);
      t0 = next_edge($realtime) + 6.0 * T_REF;
      hit_pulse(t0 + 2222.0, 2000.0, 1);
      t0 = next_edge($realtime) + 19.0 * T_REF;
    end

    // accounting
    wait_until(t0);
    wait_cycles(30);
    stamps  = 0;
    counted = 0;
    for (int i = first_hit; i < hits; i++) begin
      if (hit_counted[i]) counted = counted + 1;
      if (hit_stamped[i]) stamps  = stamps + 1;
      if (hit_expect[i] == 1)
        check(hit_stamped[i], $sformatf("hit %0d at %0.1f not stamped", i, hit_time[i]));
    end
    check(MISS == 8'(counted - stamps),
          $sformatf("MISS %0d, expected %0d (%0d edges, %0d stamps)", MISS, counted - stamps, counted, stamps));
    $display("%-20s lsb %4.1f ps  lambda %3.1f  jskew %4.1f  lrst %6.1f ns  hits %4d  stamps %4d  MISS %3d  worst %5.3f LSB",
             name, lsb, lambda, jskew, core.lrst_delay / 1000.0, hits - first_hit, stamps, MISS, config_worst);
  endtask

  // -------------------------------------------------------------------
  // Run
  // -------------------------------------------------------------------

  initial begin : run
    real lsbs    [0:2];
    real lambdas [0:2];
    lsbs[0]    = 20.0;  lsbs[1]    = 30.0;  lsbs[2]    = 45.0;
    lambdas[0] = 1.5;   lambdas[1] = 2.5;   lambdas[2] = 3.5;

    // every LSB against every lambda, jlatch skew within one state
    foreach (lsbs[i])
      foreach (lambdas[j])
        run_wake($sformatf("lsb%0d_lambda%0d", $rtoi(lsbs[i]), $rtoi(10.0 * lambdas[j])),
                 lsbs[i], lambdas[j], $itor(draw(3) - 1) * 0.9, 60.0 + $itor(draw(80)), 150.0, 0.0,
                 1, 40, 0, 1'b1, 1'((i + j) % 2), 1'b1, 1'(j == 1));

    // jlatch capture offset from -4 to +4 states, two hits in every state
    for (int offset = -4; offset <= 4; offset++)
      run_wake($sformatf("jlatch_offset_%0d", offset),
               30.0, 2.5, $itor(offset), 100.0, 150.0, 0.0, 1, 0, 36, 1'b0, 1'b0, 1'b0, 1'b0);

    // coarse capture against div from -4 to +4 states at the fastest ring
    for (int offset = -4; offset <= 4; offset += 2)
      run_wake($sformatf("div_offset_%0d", offset),
               20.0, 2.5, 0.0, 100.0 + 20.0 * $itor(offset), 150.0, 0.0, 1, 0, 36, 1'b0, 1'b0, 1'b0, 1'b0);

    // rclk 120 ps before and 280 ps after bank B closes, at the fastest
    // ring and with coarse offsets of -4 and +4 states
    for (int late = 0; late < 2; late++)
      for (int offset = -4; offset <= 4; offset += 8)
        run_wake($sformatf("rclk_%0s_div_offset_%0d", late ? "late" : "early", offset),
                 20.0, 2.5, 0.0, 100.0 + 20.0 * $itor(offset), late ? 400.0 : 0.0, 0.0,
                 1, 20, 36, 1'b1, 1'b0, 1'b0, 1'b0);

    // hitc 140 ps before and 300 ps after rclk, so that the stamp is seen
    // an edge early or late for hits near a reference edge
    for (int late = 0; late < 2; late++)
      run_wake($sformatf("hitc_%0s", late ? "late" : "early"),
               30.0, 2.5, 0.0, 100.0, 150.0, late ? 300.0 : -140.0,
               1, 40, 36, 1'b1, 1'b0, 1'b1, 1'b0);

    // a 7 ps LSB puts D above 4095 states: every stamp is dropped and
    // counted in MISS
    run_wake("lsb7_out_of_range", 7.0, 2.5, 0.0, 100.0, 150.0, 0.0,
             0, 12, 0, 1'b0, 1'b0, 1'b0, 1'b0);

    $display("worst_error_lsb = %0.3f", worst_error);
    $display("hits = %0d", hits);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
