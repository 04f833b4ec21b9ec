// =====================================================================
// core_model.sv : behavioural converter core around conv_ctrl
// =====================================================================

`timescale 1ps / 1fs

module core_model (
  input  logic       EN,
  input  logic       HIT,
  input  logic       REFCLK,
  input  logic       opena,
  input  logic       openb,
  output logic       rclk,
  output logic       lrst_n,
  output logic       hitc,
  output logic       ga,
  output logic       gb,
  output logic       div,
  output logic [8:0] qa,
  output logic [7:0] ja,
  output logic [8:0] qb,
  output logic [7:0] jb
);

  // -------------------------------------------------------------------
  // Settings, changed by the testbench while EN is low
  // -------------------------------------------------------------------

  // Johnson zones in states of F: jp steps somewhere in
  // [jp_first, jp_first + jp_width], each bit and direction at its own
  // place in the zone (rising bits early, falling bits late); jl copies
  // jp and steps in [jl_first, jl_first + jl_width] after it.
  real    lsb          = 30.0;    // ps a state; the ring period is 18 states
  real    jp_first     = 14.0;
  real    jp_width     = 3.6;
  real    jl_first     = 4.5;
  real    jl_width     = 3.6;
  real    jskew        = 0.0;     // jlatch sampling instant after the fine latches', states
  real    div_delay    = 80.0;    // jp[3] change to div at the logic
  real    rx_delay     = 100.0;   // pin to receiver output
  real    clk_delay    = 150.0;   // receiver to rclk and hitc (clkbuf)
  real    hit_skew     = 0.0;     // hitc against rclk, above -clk_delay
  real    gate_delay   = 120.0;   // receiver to bank gate (gdrv)
  real    open_delay   = 150.0;   // opena/openb to bank gate (logicin, gdrv)
  real    q_delay      = 40.0;    // gate closing to latch outputs settled
  real    release_delay = 40.0;   // gate opening to latch outputs at their open level
  real    ring_delay   = 500.0;   // EN to ring release
  real    lrst_delay   = 900.0;   // EN to lrst_n
  real    bubble_rate  = 0.25;    // share of samples with one bubble at the code's edge
  logic   open_level   = 1'bx;    // latch outputs toward the logic while a bank is open
  integer seed         = 1;

  real    ring_start;             // ring release time
  real    phase_start;            // ring phase at release, states in [0, 1)

  // -------------------------------------------------------------------
  // Ring phase and prescaler state
  // -------------------------------------------------------------------

  // states since the ring reset, counted from F = 0
  function automatic real psi(input real t);
    if (t < ring_start) psi = phase_start;
    else                psi = phase_start + (t - ring_start) / lsb;
  endfunction

  function automatic integer floor_int(input real x);
    integer n;
    n = $rtoi(x);
    if ($itor(n) > x) n = n - 1;
    floor_int = n;
  endfunction

  function automatic real fmod(input real x, input real m);
    fmod = x - m * $floor(x / m);
  endfunction

  // Step n of the count (n to n+1) changes bit n mod 4, rising for
  // n mod 8 below 4; its place in the zone, as a fraction of the width
  function automatic real step_place(input integer n);
    integer b;
    b = n % 4;
    if ((n % 8) < 4) step_place = $itor(b) / 7.0;
    else             step_place = $itor(b + 4) / 7.0;
  endfunction

  // jp's first step follows the first c edge (F 0 -> 1, at psi 1) by its
  // lag; jl copies each count jp sets, its zone the forward gap later
  function automatic real jp_step(input integer n);
    jp_step = 18.0 * $itor(n) + 1.0 + fmod(jp_first - 1.0, 18.0) + jp_width * step_place(n);
  endfunction

  function automatic real jl_step(input integer n);
    jl_step = 18.0 * $itor(n) + 1.0 + fmod(jp_first - 1.0, 18.0) + fmod(jl_first - jp_first, 18.0) +
              jl_width * step_place(n);
  endfunction

  // counts at phase p: steps at or before p
  function automatic integer jp_count(input real p);
    integer n;
    n = floor_int((p - 1.0 - fmod(jp_first - 1.0, 18.0)) / 18.0) - 1;
    if (n < 0) n = 0;
    while (jp_step(n) <= p) n = n + 1;
    jp_count = n;
  endfunction

  function automatic integer jl_count(input real p);
    integer n;
    n = floor_int((p - 1.0 - fmod(jp_first - 1.0, 18.0) - fmod(jl_first - jp_first, 18.0)) / 18.0) - 1;
    if (n < 0) n = 0;
    while (jl_step(n) <= p) n = n + 1;
    jl_count = n;
  endfunction

  function automatic logic [3:0] johnson(input integer count);
    case (count % 8)
      0: johnson = 4'b0000;
      1: johnson = 4'b0001;
      2: johnson = 4'b0011;
      3: johnson = 4'b0111;
      4: johnson = 4'b1111;
      5: johnson = 4'b1110;
      6: johnson = 4'b1100;
      default: johnson = 4'b1000;
    endcase
  endfunction

  // Circular thermometer code of state F, with an optional bubble: the two
  // bits at the code's edge swapped, as one late and one early latch give.
  // x holds the code and its complement, so the wrap is an ordinary edge.
  function automatic logic [8:0] code(input integer f, input logic bubble);
    logic [17:0] x;
    logic [8:0]  q;
    logic        swap;
    integer      a;
    integer      b;
    for (int j = 0; j < 18; j++)
      x[j] = ((j - f + 27) % 18) < 9;
    q = x[8:0];
    if (bubble) begin
      a    = (f + 17) % 18;
      b    = f % 18;
      swap = x[a];
      x[a] = x[b];
      x[b] = swap;
      q    = x[8:0];
      if (a >= 9) q[a - 9] = ~x[a];
      if (b >= 9) q[b - 9] = ~x[b];
    end
    code = q;
  endfunction

  function automatic integer draw(input integer range);
    integer r;
    r    = $random(seed);
    draw = (r & 32'h7fff_ffff) % range;
  endfunction

  // A bank's sample at closing time t: code, jp and jl
  function automatic logic [16:0] bank_sample(input real t);
    real  p;
    real  pj;
    logic bubble;
    p      = psi(t);
    pj     = p + jskew;
    bubble = draw(1000) < $rtoi(bubble_rate * 1000.0);
    bank_sample = {johnson(jl_count(pj)), johnson(jp_count(pj)), code(floor_int(p) % 18, bubble)};
  endfunction

  // -------------------------------------------------------------------
  // Receivers, gated by EN
  // -------------------------------------------------------------------

  logic ref_rx = 1'b0;
  logic hit_rx = 1'b0;

  always @(REFCLK or EN) ref_rx <= #(rx_delay) REFCLK & EN;
  always @(HIT or EN)    hit_rx <= #(rx_delay) HIT & EN;

  initial begin
    rclk = 1'b0;
    hitc = 1'b0;
  end

  always @(ref_rx) rclk <= #(clk_delay) ref_rx;
  always @(hit_rx) hitc <= #(clk_delay + hit_skew) hit_rx;

  // -------------------------------------------------------------------
  // Wake: ring release, prescaler and div
  // -------------------------------------------------------------------

  integer wake = 0;
  real    lrst_time;

  // unknown at power-up, then reset
  initial begin
    #(1.0);
    lrst_n      = 1'b0;
    div         = 1'b0;
    ring_start  = 1.0e30;
    phase_start = 0.0;
    lrst_time   = 1.0e30;
  end

  always @(negedge EN) begin
    wake       = wake + 1;
    lrst_n     = 1'b0;
    div        = 1'b0;
    ring_start = 1.0e30;
    lrst_time  = 1.0e30;
  end

  // div follows jp[3]: up at count 3 -> 4, down at 7 -> 0
  always @(posedge EN) begin : run
    integer this_wake;
    integer n;
    real    t_next;
    wake        = wake + 1;
    this_wake   = wake;
    phase_start = $itor(draw(1000)) / 1000.0;
    ring_start  = $realtime + ring_delay;
    lrst_time   = $realtime + lrst_delay;
    fork
      begin
        #(lrst_delay);
        if (wake == this_wake) lrst_n = 1'b1;
      end
    join_none

    n = 3;
    forever begin
      t_next = ring_start + (jp_step(n) - phase_start) * lsb + div_delay;
      #(t_next - $realtime);
      if (wake != this_wake) disable run;
      div = ((n % 8) == 3);
      n   = n + 4;
    end
  end

  // -------------------------------------------------------------------
  // Gate drivers: close on the input's rise, open on ctl while it is low
  // -------------------------------------------------------------------

  logic hit_gate_in = 1'b0;
  logic ref_gate_in = 1'b0;
  logic open_a      = 1'b0;
  logic open_b      = 1'b0;

  always @(hit_rx) hit_gate_in <= #(gate_delay) hit_rx;
  always @(ref_rx) ref_gate_in <= #(gate_delay) ref_rx;
  always @(opena)  open_a      <= #(open_delay) opena;
  always @(openb)  open_b      <= #(open_delay) openb;

  initial begin
    ga = 1'b0;
    gb = 1'b0;
  end

  always @(posedge hit_gate_in or negedge EN) ga = 1'b0;
  always @(posedge ref_gate_in or negedge EN) gb = 1'b0;
  always @(open_a or hit_gate_in) if (open_a === 1'b1 && !hit_gate_in && EN) ga = 1'b1;
  always @(open_b or ref_gate_in) if (open_b === 1'b1 && !ref_gate_in && EN) gb = 1'b1;

  // -------------------------------------------------------------------
  // Banks: the ring's state once closed, open_level while open
  // -------------------------------------------------------------------

  initial begin
    qa = '0;
    ja = '0;
    qb = '0;
    jb = '0;
  end

  always @(posedge ga) {ja, qa} <= #(release_delay) {17{open_level}};
  always @(posedge gb) {jb, qb} <= #(release_delay) {17{open_level}};

  always @(negedge ga) begin : hold_a
    logic [16:0] s;
    s = bank_sample($realtime);
    if (EN) {ja, qa} <= #(q_delay) s;
    else    {ja, qa} <= '0;
  end

  always @(negedge gb) begin : hold_b
    logic [16:0] s;
    s = bank_sample($realtime);
    if (EN) {jb, qb} <= #(q_delay) s;
    else    {jb, qb} <= '0;
  end

  always @(negedge EN) begin
    {ja, qa} <= '0;
    {jb, qb} <= '0;
  end

endmodule
