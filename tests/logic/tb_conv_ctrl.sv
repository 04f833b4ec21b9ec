// =====================================================================
// tb_conv_ctrl.sv : self-checking testbench of conv_ctrl on the core model
// =====================================================================

`timescale 1ps / 1fs

// =====================================================================
// One configuration: core model, logic, stimulus and checks
// =====================================================================

module tb_unit #(
  parameter int CONFIG        = 0,
  // zones as elaborated in the logic, tenths of a state
  parameter int JP_ZONE_FIRST = 129,
  parameter int JP_ZONE_LAST  = 147,
  parameter int JL_ZONE_FIRST = 41,
  parameter int JL_ZONE_LAST  = 72
);

  localparam real    T_REF     = 4000.0;   // ps
  localparam integer LATENCY   = 12;       // rclk cycles from edge k to TS_VALID
  localparam integer MAX_HITS  = 4096;
  localparam integer MAX_EDGES = 1 << 16;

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

`ifdef NETLIST
  conv_ctrl dut (
`else
  conv_ctrl #(
    .JP_ZONE_FIRST(JP_ZONE_FIRST), .JP_ZONE_LAST(JP_ZONE_LAST),
    .JL_ZONE_FIRST(JL_ZONE_FIRST), .JL_ZONE_LAST(JL_ZONE_LAST)
  ) dut (
`endif
    .rclk(rclk), .lrst_n(lrst_n), .hitc(hitc), .ga(ga), .gb(gb), .div(div),
    .qa(qa), .ja(ja), .qb(qb), .jb(jb),
    .opena(opena), .openb(openb), .TS_VALID(TS_VALID), .TS_OFFSET(TS_OFFSET),
    .CAL(CAL), .READY(READY), .MISS(MISS)
  );

  real ref_phase;

  initial begin
    ref_phase = 1234.5 + 137.0 * $itor(CONFIG % 29);
    #(ref_phase);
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

  integer seed = 7;
  string  config_name;

  // REFCLK pin time of every rclk rising edge, and the first edge of the
  // running wake after lrst_n rose
  real    edge_time [0:MAX_EDGES-1];
  integer edges = 0;
  integer released_edge = -1;

  always @(posedge rclk) begin
    edge_time[edges % MAX_EDGES] = $realtime - core.rx_delay - core.clk_delay;
    if (lrst_n === 1'b1 && released_edge < 0) released_edge = edges;
    edges = edges + 1;
  end

  always @(negedge lrst_n) released_edge = -1;

  // Hit edges: 1 must be stamped, 0 must not, 2 either
  real    hit_time    [0:MAX_HITS-1];
  integer hit_expect  [0:MAX_HITS-1];
  logic   hit_counted [0:MAX_HITS-1];
  logic   hit_stamped [0:MAX_HITS-1];
  integer hits = 0;
  integer first_hit = 0;           // first hit of the running wake
  real    config_worst = 0.0;

  task automatic fail(input string what);
    tb_conv_ctrl.failures = tb_conv_ctrl.failures + 1;
    $display("FAIL %s t=%0.1f ps: %s", config_name, $realtime, what);
  endtask

  task automatic check(input logic ok, input string what);
    tb_conv_ctrl.checks = tb_conv_ctrl.checks + 1;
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
  // The model's arithmetic on the ring's own states
  // -------------------------------------------------------------------

  // Bank A and bank B close rx_delay + gate_delay after their pins
  function automatic integer state_at(input real t_pin);
    state_at = $rtoi($floor(core.psi(t_pin + core.rx_delay + core.gate_delay)));
  endfunction

  function automatic integer sample(input integer j);
    sample = state_at(edge_time[j % MAX_EDGES]);
  endfunction

  // k: the first sample at or after the hit's state
  function automatic integer first_after(input integer hit);
    integer s_a;
    integer j;
    s_a = state_at(hit_time[hit]);
    j   = 0;
    while (j < edges && edge_time[j % MAX_EDGES] < hit_time[hit] - 2.0 * T_REF) j = j + 1;
    while (j < edges && sample(j) < s_a) j = j + 1;
    first_after = j;
  endfunction

  // D of the last frame that ended before edge k: frames end every eight
  // samples from the edge after the first one with lrst_n high
  integer frame_start;
  integer frames_across_wrap = 0;

  function automatic integer frame_end(input integer k);
    integer b;
    b = frame_start + 8 * ((k - 1 - frame_start) / 8);
    frame_end = b;
  endfunction

  task automatic exact_check(input integer hit, input integer k);
    integer s_a;
    integer s_k;
    integer b;
    integer d;
    integer j;
    integer u;
    integer expected;
    s_a = state_at(hit_time[hit]);
    s_k = sample(k);
    check(s_k >= s_a && sample(k - 1) < s_a,
          $sformatf("hit %0d: edge %0d is not the first sample after it (%0d, %0d)",
                    hit, k, s_k - s_a, sample(k - 1) - s_a));
    b = frame_end(k);
    d = sample(b) - sample(b - 8);
    if ((sample(b) / (18 * 256)) != (sample(b - 8) / (18 * 256)))
      frames_across_wrap = frames_across_wrap + 1;
    j = (16 * (s_k - s_a) > d) ? k - 1 : k;
    if (s_k == s_a)                    tb_conv_ctrl.in_edge_state = tb_conv_ctrl.in_edge_state + 1;
    if (s_k - s_a == 1)                tb_conv_ctrl.state_before = tb_conv_ctrl.state_before + 1;
    if (s_a - sample(k - 1) == 1) begin
      if (8 * (s_k - sample(k - 1)) > d) tb_conv_ctrl.after_long = tb_conv_ctrl.after_long + 1;
      else                               tb_conv_ctrl.after_short = tb_conv_ctrl.after_short + 1;
    end
    u = 8 * (sample(j) - s_a) + ((j == k - 1) ? d : 0);
    expected = (4096 * u + d / 2) / d;
    check(TS_OFFSET == expected && CAL == d,
          $sformatf("hit %0d: TS_OFFSET %0d CAL %0d, expected %0d and %0d (k %0d, j k%0s, frame end %0d)",
                    hit, TS_OFFSET, CAL, expected, d, k, (j == k) ? "" : "-1", b));
  endtask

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
    k     = edges - 1 - LATENCY;
    t_k   = edge_time[k % MAX_EDGES];
    t_est = t_k - $itor(TS_OFFSET) * T_REF / 4096.0;
    best  = -1;
    for (int i = first_hit; i < hits; i++)
      if (hit_counted[i] && (best < 0 || magnitude(hit_time[i] - t_est) < distance)) begin
        best     = i;
        distance = magnitude(hit_time[i] - t_est);
      end
    tb_conv_ctrl.checks = tb_conv_ctrl.checks + 1;
    if (best < 0 || distance > 1000.0)
      fail($sformatf("stamp %0d at edge %0d matches no hit", TS_OFFSET, k));
    else if (hit_expect[best] == 0)
      fail($sformatf("hit %0d at %0.1f must not be stamped", best, hit_time[best]));
    else if (hit_stamped[best])
      fail($sformatf("hit %0d stamped twice", best));
    else begin
      hit_stamped[best] = 1'b1;
      error = (t_est - hit_time[best]) / core.lsb;
      if (magnitude(error) > tb_conv_ctrl.worst_error) tb_conv_ctrl.worst_error = magnitude(error);
      if (magnitude(error) > config_worst) config_worst = magnitude(error);
      check(magnitude(error) <= 1.5,
            $sformatf("hit %0d error %0.3f LSB (offset %0d, edge %0d)", best, error, TS_OFFSET, k));
      check(k == first_after(best),
            $sformatf("hit %0d stamped against edge %0d, its first sample is %0d", best, k, first_after(best)));
      exact_check(best, k);
    end
  end

`ifndef NETLIST
  // Which case and which sample k-1 each stamp took
  always @(posedge dut.load_clk) begin
    #1;
    tb_conv_ctrl.cases[dut.stamp_case] = tb_conv_ctrl.cases[dut.stamp_case] + 1;
    if (dut.stamp_case == 2'd2 || dut.stamp_case == 2'd3) begin
      if (dut.early_used) tb_conv_ctrl.from_early = tb_conv_ctrl.from_early + 1;
      else                tb_conv_ctrl.from_late  = tb_conv_ctrl.from_late + 1;
    end
  end
`endif

  // TS_VALID is one cycle wide
  always @(posedge rclk) if (TS_VALID === 1'b1) begin
    @(posedge rclk);
    #(1.0);
    check(TS_VALID !== 1'b1, "TS_VALID high for two cycles");
  end

  // -------------------------------------------------------------------
  // Stimulus
  // -------------------------------------------------------------------

  task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  function automatic real next_edge(input real t);
    next_edge = ref_phase + T_REF * $ceil((t - ref_phase) / T_REF);
  endfunction

  // Ring phase at bank A's closing for a hit at pin time t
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

  // -------------------------------------------------------------------
  // One wake
  // -------------------------------------------------------------------

  // sweep: hits stepped across two reference periods; every_state: hits
  // near both ends of each state; specials: hits near reference edges (a
  // state before one, in the state of one, with the period above and
  // below D/8), at the half period, at F = 0 and 9, in the zones and near
  // the counter changes; wake_cases: HIT high at EN (else 1 ns pulses
  // before READY) and a hit in the first cycle after READY; dead_cases:
  // 1 ns pulses in the dead time and at re-arm, hits at the dead time
  task automatic run_wake(
    input string  name,
    input real    lsb,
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
    real    t_ready;
    real    period;
    integer stamps;
    integer counted;
    integer miss_now;
    integer k;
    real    targets [0:5];

    config_name  = name;
    config_worst = 0.0;

    // sleep a time that is no whole number of cycles, then wake
    EN = 1'b0;
    #(30000.0 + $itor(draw(40000)) + 0.37 * $itor(draw(1000)));
    core.lsb       = lsb;
    core.jskew     = jskew;
    core.div_delay = div_delay;
    core.clk_delay = clk_delay;
    core.hit_skew  = hit_skew;
    core.seed      = seed + 11;
    period         = 18.0 * lsb;

    // lrst_n about 1 ns after the ring starts; every third wake after the
    // first div edge, so that the counters miss it
    core.lrst_delay = (draw(3) == 0) ? core.ring_delay + (74.5 + $itor(draw(8))) * 18.0 * lsb
                                     : core.ring_delay + 700.0 + $itor(draw(600));
    // keep lrst_n off the rclk edges, where the reset's release order is a race
    t = fmod($realtime + core.lrst_delay - ref_phase - core.rx_delay - core.clk_delay, T_REF);
    if (t < 30.0 || t > T_REF - 30.0) core.lrst_delay = core.lrst_delay + 100.0;
    first_hit = hits;

    if (wake_cases) HIT = 1'b1;
    EN   = 1'b1;
    t_en = $realtime;
    @(posedge lrst_n);
    wait (released_edge >= 0);
    frame_start = released_edge + 1;

    if (wake_cases) begin
      // HIT high from before EN: no edge, no stamp, no miss
      @(posedge READY);
      t_ready = $realtime;
      wait_cycles(6);
      check(MISS == 8'd0, "HIT high at EN raised MISS");
      HIT = 1'b0;
      wait_cycles(4);
      check(MISS == 8'd0, "HIT falling after EN raised MISS");
      t0 = next_edge($realtime) + 8.0 * T_REF;
    end else begin
      // 1 ns pulses after lrst_n and before READY
      hit_pulse($realtime + 1500.0, 1000.0, 0);
      hit_pulse($realtime + 10000.0 + $itor(draw(3000)), 1000.0, 0);
      check(READY == 1'b0, "pulses before READY came too late");
      @(posedge READY);
      t_ready = $realtime;
      // a hit in the first cycle after READY
      hit_pulse($realtime + 300.0 + $itor(draw(3000)), 1000.0, stamped);
      wait_cycles(8);
      check(MISS == 8'(3 - stamped), $sformatf("pulses before READY: MISS %0d, expected %0d", MISS, 3 - stamped));
      t0 = next_edge($realtime) + 10.0 * T_REF;
    end
    // READY within 48 ns of EN for lrst_n at up to 1.7 ns; a late lrst_n
    // moves it by as much
    t = t_ready - t_en - core.lrst_delay + 1700.0;
    check(t <= 48000.0, $sformatf("READY %0.2f ns after EN, lrst_n at %0.2f ns",
                                  (t_ready - t_en) / 1000.0, core.lrst_delay / 1000.0));
    if (t > tb_conv_ctrl.ready_worst) tb_conv_ctrl.ready_worst = t;

    // hits stepped across two reference periods, 14 cycles apart
    for (int i = 0; i < sweep; i++) begin
      t = t0 + 2.0 * T_REF * $itor(i) / $itor(sweep) + $itor(draw(1000)) / 1000.0 * 37.0;
      hit_pulse(t, 2000.0, stamped);
      t0 = next_edge($realtime) + 13.0 * T_REF;
    end

    // two hits in every state, near both ends of it
    for (int f = 0; f < every_state; f++) begin
      hit_pulse(at_phase(t0 + $itor(draw(4000)), $itor(f % 18) + ((f < 18) ? 0.08 : 0.92), 18.0),
                2000.0, stamped);
      t0 = next_edge($realtime) + 13.0 * T_REF;
    end

    if (specials) begin
      // within a quarter state of a reference edge, both sides
      for (int j = -4; j <= 4; j++) begin
        hit_pulse(t0 + 0.25 * $itor(j) * lsb + 0.5, 2000.0, stamped);
        t0 = next_edge($realtime) + 13.0 * T_REF;
      end

      // in the state of sample k-1 (ToA = P) and one state before sample k
      // (ToA = 1), over several periods so that P falls above and below D/8
      for (int j = 0; j < 6; j++) begin
        t = t0 + lsb * (1.0 - fmod(close_phase(t0), 1.0)) * 0.5;
        if ((state_at(t) != state_at(t0)) || t > t0 + lsb) t = t0 + 0.2;
        hit_pulse(t, 2000.0, stamped);
        t0 = next_edge($realtime) + 13.0 * T_REF;
        t = t0 - lsb * (1.0 + 0.5 * (1.0 - fmod(close_phase(t0 - lsb), 1.0)));
        hit_pulse(t, 2000.0, stamped);
        t0 = next_edge($realtime) + 13.0 * T_REF + 0.37 * lsb * $itor(j);
      end

      // a few states either side of the half period
      for (int j = -3; j <= 3; j++) begin
        hit_pulse(t0 - T_REF / 2.0 + (0.7 * $itor(j) + 0.13) * lsb, 2000.0, stamped);
        t0 = next_edge($realtime) + 13.0 * T_REF;
      end

      // near F = 0 and F = 9
      targets[0] = 17.95; targets[1] = 0.05; targets[2] = 0.5;
      targets[3] = 8.95;  targets[4] = 9.05; targets[5] = 9.5;
      foreach (targets[j]) begin
        hit_pulse(at_phase(t0, targets[j], 18.0), 2000.0, stamped);
        t0 = next_edge($realtime) + 13.0 * T_REF;
      end

      // in and beside the jp and jl zones
      targets[0] = core.jp_first - 0.3;                  targets[1] = core.jp_first + 0.5 * core.jp_width;
      targets[2] = core.jp_first + core.jp_width + 0.3;  targets[3] = core.jl_first - 0.3;
      targets[4] = core.jl_first + 0.5 * core.jl_width;  targets[5] = core.jl_first + core.jl_width + 0.3;
      foreach (targets[j]) begin
        hit_pulse(at_phase(t0, fmod(targets[j], 18.0), 18.0), 2000.0, stamped);
        t0 = next_edge($realtime) + 13.0 * T_REF;
      end

      // around the counter changes (jp 3 -> 4 and 7 -> 0), as div reaches the logic
      for (int j = 0; j < 6; j++) begin
        t = 18.0 * ((j < 3) ? 3.0 : 7.0) + core.jp_first + div_delay / lsb + 0.5 * $itor(j % 3 - 1);
        hit_pulse(at_phase(t0, t, 144.0), 2000.0, stamped);
        t0 = next_edge($realtime) + 13.0 * T_REF;
      end
    end

    if (dead_cases) begin
      for (int j = 0; j < 3; j++) begin
        // 1 ns pulses in the dead time: 3 cycles after a stamped hit
        hit_pulse(t0 + 331.0 * $itor(j), 2000.0, stamped);
        miss_now = MISS;
        hit_pulse(hit_time[hits - 1] + 3.0 * T_REF + 100.0 * $itor(j), 1000.0, 0);
        wait_cycles(6);
        check(MISS == 8'(miss_now + 1), "pulse in the dead time left MISS unchanged");
        t0 = next_edge($realtime) + 13.0 * T_REF;

        // a pulse at the re-arm instant, 50 ps early, on time or late: bank
        // A reopens one open_delay after opena rises
        hit_pulse(t0 + 997.0 * $itor(j), 2000.0, stamped);
        @(posedge opena);
        t = $realtime + core.open_delay - core.rx_delay - core.gate_delay + 50.0 * $itor(j - 1);
        hit_pulse(t, 1000.0, 0);
        t0 = next_edge($realtime) + 13.0 * T_REF;
        hit_pulse(t0 + 1500.0, 2000.0, stamped);
        t0 = next_edge($realtime) + 13.0 * T_REF;

        // a hit five reference periods after a stamped one: stamped
        hit_pulse(t0 + 1333.0 * $itor(j) + 11.0, 2000.0, stamped);
        hit_pulse(hit_time[hits - 1] + 5.0 * T_REF + 10.0, 1000.0, stamped);
        t0 = next_edge($realtime) + 13.0 * T_REF;

        // three in a row, five periods and a little apart
        hit_pulse(t0 + 777.0 * $itor(j), 1000.0, stamped);
        hit_pulse(hit_time[hits - 1] + 5.0 * T_REF + 40.0, 1000.0, stamped);
        hit_pulse(hit_time[hits - 1] + 5.0 * T_REF + 40.0, 1000.0, stamped);
        t0 = next_edge($realtime) + 13.0 * T_REF;
      end
    end

    if (long_pulse) begin
      // HIT held for 30 cycles: re-arm waits for it to fall
      hit_pulse(t0 + 777.0, 30.0 * T_REF, stamped);
      t0 = next_edge($realtime) + 6.0 * T_REF;
      hit_pulse(t0 + 2222.0, 2000.0, stamped);
      t0 = next_edge($realtime) + 13.0 * T_REF;
    end

    // accounting
    wait_until(t0);
    wait_cycles(20);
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
    tb_conv_ctrl.hits = tb_conv_ctrl.hits + (hits - first_hit);
    $display("%-24s lsb %4.1f ps  jskew %4.1f  lrst %6.1f ns  ready %5.2f ns  hits %4d  stamps %4d  MISS %3d  worst %5.3f LSB",
             name, lsb, jskew, core.lrst_delay / 1000.0, (t_ready - t_en) / 1000.0,
             hits - first_hit, stamps, MISS, config_worst);
  endtask

  // -------------------------------------------------------------------
  // Configurations
  // -------------------------------------------------------------------

  initial begin : run
    real zone_shift;
    seed = 7 + 101 * CONFIG;
    // the model's zones: as the logic is told them, moved back by the
    // jlatch offset, under which the logic sees them where it is told
    zone_shift = (CONFIG >= 900 && CONFIG < 1100) ? $itor(CONFIG - 1000) / 10.0 : 0.0;
    core.jp_first = fmod($itor(JP_ZONE_FIRST) / 10.0 + zone_shift, 18.0);
    core.jl_first = fmod($itor(JL_ZONE_FIRST) / 10.0 + zone_shift, 18.0);
    core.jp_width = fmod($itor(JP_ZONE_LAST - JP_ZONE_FIRST) / 10.0, 18.0);
    core.jl_width = fmod($itor(JL_ZONE_LAST - JL_ZONE_FIRST) / 10.0, 18.0);
    core.open_level = 1'bx;
    #(1000.0);

    case (CONFIG)
      // every LSB, the full set of cases
      0: begin
        run_wake("lsb30", 30.0, 0.0, 80.0, 150.0, 0.0, 1, 40, 36, 1'b1, 1'b1, 1'b1, 1'b1);
        run_wake("lsb30_wake2", 30.0, 0.0, 110.0, 150.0, 0.0, 1, 20, 0, 1'b0, 1'b0, 1'b1, 1'b0);
      end
      1: begin
        run_wake("lsb20", 20.0, 0.0, 60.0, 150.0, 0.0, 1, 40, 36, 1'b1, 1'b0, 1'b1, 1'b0);
        run_wake("lsb20_wake2", 20.0, 0.0, 90.0, 150.0, 0.0, 1, 20, 0, 1'b1, 1'b1, 1'b0, 1'b1);
      end
      2: begin
        run_wake("lsb45", 45.0, 0.0, 120.0, 150.0, 0.0, 1, 40, 36, 1'b1, 1'b1, 1'b1, 1'b0);
        run_wake("lsb45_wake2", 45.0, 0.0, 140.0, 150.0, 0.0, 1, 20, 0, 1'b1, 1'b0, 1'b0, 1'b0);
      end
      // a ring faster than any corner so far: P above 300 states
      3: run_wake("lsb12.5", 12.5, 0.0, 50.0, 150.0, 0.0, 1, 40, 36, 1'b1, 1'b0, 1'b1, 1'b0);
      // coarse capture against div from -4 to +4 states at the fastest ring
      4: for (int offset = -4; offset <= 4; offset += 2)
           run_wake($sformatf("div_offset_%0d", offset), 20.0, 0.0, 100.0 + 20.0 * $itor(offset),
                    150.0, 0.0, 1, 0, 36, 1'b0, 1'b0, 1'b0, 1'b0);
      // rclk 150 ps before and 250 ps after bank B closes, hitc 140 ps
      // before and 300 ps after rclk
      5: begin
        run_wake("rclk_early", 20.0, 0.0, 100.0, 0.0, 0.0, 1, 20, 36, 1'b1, 1'b0, 1'b0, 1'b0);
        run_wake("rclk_late", 30.0, 0.0, 100.0, 400.0, 0.0, 1, 20, 36, 1'b1, 1'b0, 1'b1, 1'b0);
        run_wake("hitc_early", 30.0, 0.0, 100.0, 150.0, -140.0, 1, 40, 36, 1'b1, 1'b0, 1'b1, 1'b0);
        run_wake("hitc_late", 20.0, 0.0, 100.0, 150.0, 300.0, 1, 40, 36, 1'b1, 1'b0, 1'b1, 1'b0);
      end
      // a 7 ps LSB puts D above 4095 states: every stamp is dropped and
      // counted in MISS
      6: run_wake("lsb7_out_of_range", 7.0, 0.0, 100.0, 150.0, 0.0, 0, 12, 0, 1'b0, 1'b0, 1'b0, 1'b0);
      // other zones, each elaborated in the logic; jlatch offsets move the
      // zones as the logic sees them
      default: begin
        if (CONFIG >= 900 && CONFIG < 1100)
          run_wake($sformatf("jlatch_offset_%0.1f", zone_shift), 30.0, zone_shift, 100.0, 150.0, 0.0,
                   1, 20, 36, 1'b1, 1'b0, 1'b0, 1'b0);
        else
          run_wake($sformatf("zones_%0d_%0d_%0d_%0d", JP_ZONE_FIRST, JP_ZONE_LAST, JL_ZONE_FIRST,
                             JL_ZONE_LAST), 25.0, 0.0, 100.0, 150.0, 0.0, 1, 20, 36, 1'b1, 1'b0, 1'b0, 1'b0);
      end
    endcase

    tb_conv_ctrl.wraps = tb_conv_ctrl.wraps + frames_across_wrap;
    tb_conv_ctrl.done  = tb_conv_ctrl.done + 1;
  end

endmodule

// =====================================================================
// All configurations side by side
// =====================================================================

module tb_conv_ctrl;

  integer failures    = 0;
  integer checks      = 0;
  integer hits        = 0;
  integer wraps       = 0;
  integer done        = 0;
  real    worst_error = 0.0;
  real    ready_worst = 0.0;
  integer cases [0:3] = '{0, 0, 0, 0};
  integer from_early  = 0;
  integer from_late   = 0;
  integer in_edge_state = 0;   // hit in the state of sample k: ToA 0
  integer state_before  = 0;   // ToA 1
  integer after_long    = 0;   // a state after sample k-1, P above D/8
  integer after_short   = 0;   // and at or below it

`ifdef NETLIST
  localparam integer UNITS = 7;
`else
  localparam integer UNITS = 7 + 9 + 4;
`endif

  tb_unit #(.CONFIG(0)) unit_lsb30 ();
  tb_unit #(.CONFIG(1)) unit_lsb20 ();
  tb_unit #(.CONFIG(2)) unit_lsb45 ();
  tb_unit #(.CONFIG(3)) unit_lsb12 ();
  tb_unit #(.CONFIG(4)) unit_div ();
  tb_unit #(.CONFIG(5)) unit_skew ();
  tb_unit #(.CONFIG(6)) unit_range ();

`ifndef NETLIST
  // jlatch offsets from -4 to +4 states: the logic is elaborated with the
  // zones moved by the offset, as the ring bench would measure them
  for (genvar s = -4; s <= 4; s++) begin : g_offset
    tb_unit #(
      .CONFIG(1000 + 10 * s),
      .JP_ZONE_FIRST((140 - 10 * s + 180) % 180), .JP_ZONE_LAST((176 - 10 * s + 180) % 180),
      .JL_ZONE_FIRST((45 - 10 * s + 180) % 180),  .JL_ZONE_LAST((81 - 10 * s + 180) % 180)
    ) unit ();
  end

  // zones of two states with equal gaps, a jp zone that wraps past 18, the
  // first cut's figures read as F, a margin of 1.5 states, and the union
  // of the prescaler bench's corner runs (schematic), unequal gaps
  tb_unit #(.CONFIG(200), .JP_ZONE_FIRST(100), .JP_ZONE_LAST(120), .JL_ZONE_FIRST(10),  .JL_ZONE_LAST(30))  unit_narrow ();
  tb_unit #(.CONFIG(201), .JP_ZONE_FIRST(165), .JP_ZONE_LAST(15),  .JL_ZONE_FIRST(75),  .JL_ZONE_LAST(100)) unit_wrap ();
  tb_unit #(.CONFIG(202), .JP_ZONE_FIRST(130), .JP_ZONE_LAST(166), .JL_ZONE_FIRST(35),  .JL_ZONE_LAST(71))  unit_as_f ();
  tb_unit #(.CONFIG(203), .JP_ZONE_FIRST(129), .JP_ZONE_LAST(146), .JL_ZONE_FIRST(41),  .JL_ZONE_LAST(71))  unit_union ();
`endif

  task automatic summary();
    $display("worst_error_lsb = %0.3f", worst_error);
    $display("ready_worst_ns = %0.2f", ready_worst / 1000.0);
    $display("frames_across_wrap = %0d", wraps);
`ifndef NETLIST
    $display("cases_later_at_before_prior = %0d %0d %0d %0d", cases[0], cases[1], cases[2], cases[3]);
    $display("sample_k1_early_late = %0d %0d", from_early, from_late);
`endif
    $display("toa_0_1_after_k1_long_short = %0d %0d %0d %0d", in_edge_state, state_before,
             after_long, after_short);
    $display("hits = %0d", hits);
    $display("checks = %0d", checks);
    if (wraps == 0) begin
      $display("FAIL no stamp used a frame across the counter wrap");
      failures = failures + 1;
    end
    $display("failures = %0d", failures);
  endtask

  initial begin
    wait (done == UNITS);
    summary();
    $finish;
  end

  // The configurations end within about 31 us; a wait that never ends
  // (READY that does not rise, say) fails the bench here
  initial begin
    #(200.0e6);
    $display("FAIL %0d of %0d configurations finished within 200 us", done, UNITS);
    failures = failures + 1;
    summary();
    $finish;
  end

endmodule
