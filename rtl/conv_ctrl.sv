// =====================================================================
// conv_ctrl.sv : conversion logic, bank samples to timestamps
// =====================================================================

`timescale 1ns / 1ps

module conv_ctrl #(
  parameter int LAMBDA = 10            // Johnson copy lag in quarter states (2.5), 6 to 14
) (
  input  logic        rclk,
  input  logic        lrst_n,
  input  logic        hitc,
  input  logic        ga,
  input  logic        gb,
  input  logic        div,
  input  logic [8:0]  qa,
  input  logic [7:0]  ja,
  input  logic [8:0]  qb,
  input  logic [7:0]  jb,
  output logic        opena,
  output logic        openb,
  output logic        TS_VALID,
  output logic [13:0] TS_OFFSET,
  output logic [15:0] CAL,
  output logic        READY,
  output logic [7:0]  MISS
);

  // -------------------------------------------------------------------
  // Constants
  // -------------------------------------------------------------------

  // TS_VALID rises on rclk edge k+20 for a hit stamped against reference
  // edge k: k is settled by edge k+6, the time of arrival is taken on edge
  // k+8, sample k+8 is decoded on edge k+10, D is taken on edge k+12, and
  // six division steps follow on edges k+14 to k+19.

  // The jp window is the nine states [F0, F0+8] centred between the
  // jp change (1+lambda) and the jl change (10+lambda); F0 = floor(lambda+6).
  // Code bit F0-1 is high in exactly those nine states.
  localparam int WINDOW_BIT = (LAMBDA + 24) / 4 - 1;

  if (LAMBDA < 6 || LAMBDA > 14) begin : g_lambda_range
    $error("LAMBDA out of range (1.5 to 3.5 states)");
  end

  // C counts modulo 32, so N = 8C + J spans 256 ring cycles, 4608 states:
  // D (eight reference periods) stays below 4096 states at any LSB above
  // 7.8 ps, and every other difference is within a few periods.
  localparam int COUNT_BITS = 5;

  // -------------------------------------------------------------------
  // Sample decoding
  // -------------------------------------------------------------------

  // A raw sample is {C Gray, C'[0], J copy, code} (19 bits). Only the
  // Johnson copy that the voted code bit F0-1 selects is kept: jp in its
  // window, jl elsewhere. The rest is decoded when a stamp needs it.

  // Bubble correction: majority of each bit and its circular neighbours,
  // complemented across the wrap
  function automatic logic [8:0] vote(input logic [8:0] q);
    logic [10:0] x;
    x = {~q[0], q, ~q[8]};
    for (int i = 0; i < 9; i++)
      vote[i] = (x[i] & x[i+1]) | (x[i] & x[i+2]) | (x[i+1] & x[i+2]);
  endfunction

  // Johnson 0000 0001 0011 0111 1111 1110 1100 1000 to 0..7
  function automatic logic [2:0] johnson_index(input logic [3:0] j);
    johnson_index = {j[3], j[1] ^ j[3], ^j};
  endfunction

  // {J copy, code} of a held bank, from its code and both Johnson copies
  function automatic logic [12:0] bank_word(input logic [8:0] q, input logic [7:0] j);
    logic [8:0] m;
    m = vote(q);
    bank_word = {m[WINDOW_BIT] ? j[3:0] : j[7:4], q};
  endfunction

  // F from the voted code: the count of ones in the first half of the
  // ring cycle, 18 less it in the second. Tabulated for all 512 codes, so
  // that synthesis finds a shallow network rather than an adder tree.
  function automatic logic [4:0] fine_rule(input logic [8:0] m);
    logic [3:0] ones;
    ones = '0;
    for (int i = 0; i < 9; i++)
      ones = ones + {3'b0, m[i]};
    if (m[0])
      fine_rule = {1'b0, ones};
    else if (ones == 4'd0)
      fine_rule = 5'd0;
    else
      fine_rule = 5'd18 - {1'b0, ones};
  endfunction

  function automatic logic [2559:0] fine_table();
    for (int i = 0; i < 512; i++)
      fine_table[5 * i +: 5] = fine_rule(9'(i));
  endfunction

  localparam logic [2559:0] FINE_TABLE = fine_table();

  function automatic logic [4:0] fine_state(input logic [8:0] m);
    fine_state = FINE_TABLE[5 * m +: 5];
  endfunction

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] g);
    for (int i = 0; i < COUNT_BITS; i++)
      gray_to_binary[i] = ^(g >> i);
  endfunction

  // State count {N, F}: N = 8n + J (8 bits), F (5 bits). jl lags jp by one
  // cycle in the first half of the code. n is C away from C's own change
  // (J 6, 7, 0, 1) and C' elsewhere; C' = C - (C[0] ^ C'[0]) wherever the
  // two differ by one at most.
  // fast: F from the table, for the read port's single cycle; else from
  // the count of ones, smaller, for bank A's sample
  function automatic logic [12:0] state_count(input logic [18:0] sample, input logic fast);
    logic [8:0]            m;
    logic [2:0]            cycle;
    logic [COUNT_BITS-1:0] c_rise;
    logic                  back;
    m     = vote(sample[8:0]);
    cycle = johnson_index(sample[12:9]);
    if (!m[WINDOW_BIT])
      cycle = cycle + {2'b0, ~m[8]};
    c_rise = gray_to_binary(sample[18:14]);
    case (cycle[2:1])
      2'b00:   back = 1'b0;
      2'b11:   back = 1'b1;
      default: back = c_rise[0] ^ sample[13];
    endcase
    // C - 1 is formed beside C, so that the choice comes last
    state_count = {back ? c_rise - 1'b1 : c_rise, cycle, fast ? fine_state(m) : fine_rule(m)};
  endfunction

  // 18 * dN + dF, dN taken as unsigned; a negative span shows as one
  // above 4607 in the 14 bits
  function automatic logic [13:0] span(input logic [13:0] difference);
    logic [7:0] cycles;
    logic [5:0] states;
    {cycles, states} = difference;
    span = ({6'b0, cycles} << 4) + ({6'b0, cycles} << 1) + {{8{states[5]}}, states};
  endfunction

  // Two-bit Gray steps of the history pointers
  function automatic logic [1:0] slot_next(input logic [1:0] g);
    slot_next = {g[0], ~g[1]};
  endfunction

  function automatic logic [1:0] slot_prev(input logic [1:0] g);
    slot_prev = {~g[0], g[1]};
  endfunction

  // -------------------------------------------------------------------
  // Reset release after two clean rclk edges
  // -------------------------------------------------------------------

  // The synchroniser stops once released: its clock parks high with
  // rst_n, which rises while rclk is high
  logic [1:0] reset_sync;
  logic       rst_n;
  logic       reset_clk;

  conv_ctrl_gate gate_reset (.clk(rclk), .hold(rst_n), .gated(reset_clk));

  always_ff @(posedge reset_clk or negedge lrst_n)
    if (!lrst_n) reset_sync <= 2'b00;
    else         reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // -------------------------------------------------------------------
  // Gated clocks
  // -------------------------------------------------------------------

  // rclk OR hold, for registers on the rising edge. Every hold is a few
  // gates from registers, so it settles while rclk is high and before it
  // falls; a register on hold sees no edge and nothing glitches. The
  // library's flop has no enable, so a register that holds gets a clock
  // of its own rather than a feedback multiplexer.
  logic reference_en;
  logic after_en;
  logic prior_en;
  logic toa_en;
  logic divisor_en;
  logic divisor3_en;
  logic phase_en;
  logic remainder_en;
  logic valid_en;
  logic out_en;
  logic arm_en;
  logic blank_en;
  logic ready_en;
  logic level_en;
  logic sync_en;
  logic edge_en;
  logic miss_en;

  logic reference_clk;         // S_A
  logic after_clk;             // S_B(k) - S_A, then S_B(k+8) - S_B(k)
  logic prior_clk;             // S_B(k-1) - S_A
  logic toa_clk;               // time of arrival
  logic divisor_clk;           // D and its range
  logic divisor3_clk;          // 3D, and the stamp's side
  logic phase_clk;             // drop flag
  logic remainder_clk;         // partial remainder
  logic valid_clk;             // TS_VALID
  logic out_clk;               // TS_OFFSET, CAL
  logic arm_clk;               // arming state, opena
  logic blank_clk;             // blanking count
  logic ready_clk;             // READY
  logic level_clk;             // HIT level
  logic sync_clk;              // second synchroniser stage
  logic edge_clk;              // edges accounted
  logic miss_clk;              // MISS

  conv_ctrl_gate gate_reference (.clk(rclk), .hold(!reference_en), .gated(reference_clk));
  conv_ctrl_gate gate_after     (.clk(rclk), .hold(!after_en),     .gated(after_clk));
  conv_ctrl_gate gate_prior     (.clk(rclk), .hold(!prior_en),     .gated(prior_clk));
  conv_ctrl_gate gate_toa       (.clk(rclk), .hold(!toa_en),       .gated(toa_clk));
  conv_ctrl_gate gate_divisor   (.clk(rclk), .hold(!divisor_en),   .gated(divisor_clk));
  conv_ctrl_gate gate_divisor3  (.clk(rclk), .hold(!divisor3_en),  .gated(divisor3_clk));
  conv_ctrl_gate gate_phase     (.clk(rclk), .hold(!phase_en),     .gated(phase_clk));
  conv_ctrl_gate gate_remainder (.clk(rclk), .hold(!remainder_en), .gated(remainder_clk));
  conv_ctrl_gate gate_valid     (.clk(rclk), .hold(!valid_en),     .gated(valid_clk));
  conv_ctrl_gate gate_out       (.clk(rclk), .hold(!out_en),       .gated(out_clk));
  conv_ctrl_gate gate_arm       (.clk(rclk), .hold(!arm_en),       .gated(arm_clk));
  conv_ctrl_gate gate_blank     (.clk(rclk), .hold(!blank_en),     .gated(blank_clk));
  conv_ctrl_gate gate_ready     (.clk(rclk), .hold(!ready_en),     .gated(ready_clk));
  conv_ctrl_gate gate_level     (.clk(rclk), .hold(!level_en),     .gated(level_clk));
  conv_ctrl_gate gate_sync      (.clk(rclk), .hold(!sync_en),      .gated(sync_clk));
  conv_ctrl_gate gate_edge      (.clk(rclk), .hold(!edge_en),      .gated(edge_clk));
  conv_ctrl_gate gate_miss      (.clk(rclk), .hold(!miss_en),      .gated(miss_clk));

  // -------------------------------------------------------------------
  // Coarse counter (div domain)
  // -------------------------------------------------------------------

  // C in Gray code, so a capture mid-change reads C or C+1. Each bit is
  // clocked only on the div edge that flips it: its hold follows from the
  // count, which settles while div is high. count_odd is C's binary low
  // bit, the parity of the code, kept in a register of its own for the
  // half-period paths; the copy on the falling edge keeps only that bit,
  // and misses what C missed.
  logic [COUNT_BITS-1:0] count_gray;
  logic [COUNT_BITS-1:0] count_flip;
  logic                  count_odd;
  logic                  copy_low;

  always_ff @(posedge div or negedge lrst_n)
    if (!lrst_n) count_odd <= 1'b0;
    else         count_odd <= ~count_odd;

  // an even count flips bit 0, an odd one the bit above its lowest one
  always_comb begin
    logic seen;
    count_flip = '0;
    seen       = 1'b0;
    if (!count_odd)
      count_flip[0] = 1'b1;
    else begin
      for (int i = 0; i < COUNT_BITS - 1; i++) begin
        if (count_gray[i] && !seen) count_flip[i+1] = 1'b1;
        seen = seen | count_gray[i];
      end
      if (!seen) count_flip[COUNT_BITS-1] = 1'b1;
    end
  end

  for (genvar i = 0; i < COUNT_BITS; i++) begin : g_count
    logic bit_clk;
    conv_ctrl_gate gate_bit (.clk(div), .hold(!count_flip[i]), .gated(bit_clk));
    always @(posedge bit_clk or negedge lrst_n)
      if (!lrst_n) count_gray[i] <= 1'b0;
      else         count_gray[i] <= ~count_gray[i];
  end

  always_ff @(negedge div or negedge lrst_n)
    if (!lrst_n) copy_low <= 1'b0;
    else         copy_low <= count_odd;

  // -------------------------------------------------------------------
  // Bank inputs
  // -------------------------------------------------------------------

  // Open banks toggle at ring speed: each bank input meets one NAND gate
  // that passes it, inverted, only once closed, and nothing else
  logic [16:0] held_a_n;       // {ja, qa} inverted, all ones while open
  logic [16:0] held_b_n;
  logic        a_closed;
  logic        b_closed;

  assign a_closed = ~ga;
  assign b_closed = ~gb;

  conv_ctrl_hold #(.WIDTH(17)) hold_a (.d({ja, qa}), .pass(a_closed), .q_n(held_a_n));
  conv_ctrl_hold #(.WIDTH(17)) hold_b (.d({jb, qb}), .pass(b_closed), .q_n(held_b_n));

  // Counter on bank A's closing edge
  logic [5:0] count_a;

  always_ff @(posedge a_closed or negedge lrst_n)
    if (!lrst_n) count_a <= '0;
    else         count_a <= {count_gray, copy_low};

  // Bank B's word is stored as it comes, inverted; the vote that picks
  // its Johnson copy is the same majority of inverted bits, inverted
  logic [12:0] word_b_n;
  logic        jp_window;
  logic [12:0] state_a;        // S_A, steady while bank A is held

  assign jp_window = vote(~held_b_n[8:0]) >> WINDOW_BIT;
  assign word_b_n  = {jp_window ? held_b_n[12:9] : held_b_n[16:13], held_b_n[8:0]};
  assign state_a   = state_count({count_a, bank_word(~held_a_n[8:0], ~held_a_n[16:9])}, 1'b0);

  // -------------------------------------------------------------------
  // Bank B history: four raw samples
  // -------------------------------------------------------------------

  // Sample j goes to entry slot(j): its counter bits on rclk's rising edge
  // j, its code and Johnson copy on the falling edge after it. rclk and
  // bank B's gate come from the same receiver through matched buffers, and
  // a sample uses C only two ring cycles or more away from C's change (C'
  // likewise), so the rising edge stands in for the closing one. Each half
  // has its own Gray pointer, changed on the other edge, so that its clock
  // gates park high and never glitch: count_ptr on the rising edge for the
  // counter clocks OR(rclk, hold), write_ptr on the falling edge for the
  // code clocks NAND(rclk, enable). Entries are frozen from the stamp until
  // sample k+8, which lands on the entry of sample k.
  logic [1:0]       count_ptr;   // slot(j+1) in the cycle after edge j
  logic [1:0]       write_ptr;   // slot(j) from falling edge j-1 to j
  logic             frozen;      // code writes, on the falling edge
  logic             count_hold;  // counter captures, on the rising edge
  wire  [3:0][18:0] history;

  always_ff @(posedge rclk or negedge lrst_n)
    if (!lrst_n) count_ptr <= 2'b01;
    else         count_ptr <= slot_next(count_ptr);

  always_ff @(negedge rclk or negedge lrst_n)
    if (!lrst_n) write_ptr <= '0;
    else         write_ptr <= count_ptr;

  for (genvar i = 0; i < 4; i++) begin : g_entry
    logic        code_clk;
    logic        count_clk;
    logic [12:0] word;
    logic [5:0]  count;
    conv_ctrl_fall_gate gate_code  (.clk(rclk), .pass(write_ptr == 2'(i) && !frozen),
                                    .gated(code_clk));
    conv_ctrl_gate      gate_count (.clk(rclk), .hold(count_ptr != 2'(i) || count_hold),
                                    .gated(count_clk));
    always_ff @(posedge code_clk)
      word <= word_b_n;
    always_ff @(posedge count_clk)
      count <= {count_gray, copy_low};
    assign history[i] = {count, word};
  end

  // openb: high from the falling edge of rclk to the next rising edge
  assign openb = ~rclk & lrst_n;

  // -------------------------------------------------------------------
  // Hit edges: Gray count in the hitc domain, synchronised into rclk
  // -------------------------------------------------------------------

  // Three bits count up to seven edges between two rclk edges
  function automatic logic [2:0] gray_next(input logic [2:0] g);
    logic [2:0] b;
    b = {g[2], g[2] ^ g[1], ^g} + 3'd1;
    gray_next = b ^ (b >> 1);
  endfunction

  logic [2:0] hit_gray;

  always_ff @(posedge hitc or negedge lrst_n)
    if (!lrst_n) hit_gray <= '0;
    else         hit_gray <= gray_next(hit_gray);

  // The second stage is clocked only when the first differs from it
  logic [2:0] gray_meta;
  logic [2:0] gray_sync;
  logic [2:0] seen_gray;       // count already accounted, in Gray
  logic       edges_seen;      // new edges this cycle
  logic [2:0] new_edges;

  always_ff @(posedge rclk or negedge rst_n)
    if (!rst_n) gray_meta <= '0;
    else        gray_meta <= hit_gray;

  assign sync_en = gray_meta != gray_sync;

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) gray_sync <= '0;
    else        gray_sync <= gray_meta;

  assign edges_seen = gray_sync != seen_gray;
  assign new_edges  = {gray_sync[2], ^gray_sync[2:1], ^gray_sync} -
                      {seen_gray[2], ^seen_gray[2:1], ^seen_gray};

  assign edge_en = edges_seen;

  always_ff @(posedge edge_clk or negedge rst_n)
    if (!rst_n) seen_gray <= '0;
    else        seen_gray <= gray_sync;

  // Level of HIT; reads high until two samples are in. Only the arming
  // states that reopen bank A read it, and BUSY lasts long enough to
  // refresh it, so it rests while armed.
  logic [1:0] level_sync;
  logic       hit_high;

  always_ff @(posedge level_clk or negedge lrst_n)
    if (!lrst_n) level_sync <= 2'b11;
    else         level_sync <= {level_sync[0], hitc};

  assign hit_high = level_sync[1];

  // -------------------------------------------------------------------
  // Arming of bank A
  // -------------------------------------------------------------------

  typedef enum logic [2:0] {
    WAKE,       // first cycle out of reset
    WAIT_LOW,   // waiting for HIT low
    BLANK,      // opened; edges seen now may predate the opening
    ARMED,      // next edge is stamped
    BUSY        // bank A held until the calibration sample is read
  } arm_state_t;

  (* fsm_encoding = "none" *)
  arm_state_t arm_state;
  logic       armed;           // arm_state is ARMED, for the short paths
  logic [1:0] blank_count;
  logic       stamp;           // first edge while armed
  logic       rearm;           // calibration sample comes on this falling edge
  logic       open_now;
  logic [12:5] at_k;           // one-hot: the cycle after edge k+i, from the search to D
  logic       dropped;         // a stamp given up: no output, one more MISS

  assign stamp    = armed && edges_seen;
  assign rearm    = at_k[8];
  assign open_now = !hit_high &&
                    ((arm_state == WAKE) || (arm_state == WAIT_LOW) || (arm_state == BUSY && rearm));

  // The state, opena, the blanking count and READY each take a clock
  // only on the edges that change them
  arm_state_t arm_next;

  always_comb begin
    arm_next = arm_state;
    if (open_now)
      arm_next = BLANK;
    else
      case (arm_state)
        WAKE:     arm_next = WAIT_LOW;
        BLANK:
          if (edges_seen)
            arm_next = WAIT_LOW;
          else if (blank_count == 2'd2)
            arm_next = ARMED;
        ARMED:    if (stamp) arm_next = BUSY;
        BUSY:     if (rearm) arm_next = WAIT_LOW;
        default:  ;
      endcase
  end

  always_ff @(posedge arm_clk or negedge rst_n)
    if (!rst_n) begin
      arm_state <= WAKE;
      armed     <= 1'b0;
      opena     <= 1'b0;
    end else begin
      arm_state <= arm_next;
      armed     <= (arm_next == ARMED);
      opena     <= open_now;
    end

  always_ff @(posedge blank_clk or negedge rst_n)
    if (!rst_n)        blank_count <= '0;
    else if (open_now) blank_count <= '0;
    else               blank_count <= blank_count + 2'd1;

  always_ff @(posedge ready_clk or negedge rst_n)
    if (!rst_n) READY <= 1'b0;
    else        READY <= 1'b1;

  // -------------------------------------------------------------------
  // Search for sample k among the held samples
  // -------------------------------------------------------------------

  // A stamp seen on edge d follows the hit by one or two edges, so k is
  // d-1 or d-2, or d at one edge's margin. Each read of the history is
  // decoded into a register of its own, compared with S_A on the next
  // cycle, and every choice is made from registered results:
  //   step 1  read d-2 into X
  //   step 2  read d-1 into Y; X at or after S_A?               (a2)
  //   step 3  Y at or after S_A?                                 (a1)
  //           a2: k = d-2, read d-3 into Z
  //   step 4  !a2 & a1: k = d-1
  //           !a2 & !a1: k = d, read d into Z
  //           a2: Z must lie before S_A
  //   step 5  !a2 & !a1: Z must lie at or after S_A
  // k is settled in the cycle after edge k+5 (k+4 for k = d), the check
  // that confirms it follows, and a stamp that fails it is dropped. The
  // read port holds its last slot until sample k+8 is read, and is all
  // zero while nothing is read, so the decoder behind it rests between
  // stamps.
  logic [5:1]  step;           // one-hot search step
  logic        searching;
  logic [3:0]  port;           // one-hot read port, by Gray slot; zero while off
  logic [18:0] read_sample;
  logic [12:0] read_state;
  logic [12:0] state_x;        // held samples, decoded
  logic [12:0] state_y;
  logic [12:0] state_z;
  logic [12:0] s_a;            // S_A, registered at the stamp
  logic [12:0] compared;
  logic [7:0]  compare_cycles;
  logic [5:0]  compare_states;
  logic        at_or_after;    // compared sample - S_A >= 0
  logic        after_2;        // d-2 at or after S_A
  logic        after_1;        // d-1 at or after S_A
  logic        confirm;        // the check on Z passed
  logic [2:0]  k_in;           // one-hot X, Y, Z: S_B(k)
  logic [2:0]  prior_in;       // one-hot X, Y, Z: S_B(k-1), then S_B(k+8)
  logic        settle;         // k settled this cycle
  logic [12:5] settle_at;      // at_k on the edge after
  logic [2:0]  settle_k;
  logic [2:0]  settle_prior;
  logic        port_on_k;      // the port rests on sample k's slot

  assign searching = |step;
  always_comb begin
    read_sample = '0;
    for (int i = 0; i < 4; i++)
      read_sample = read_sample | (history[i] & {19{port[i]}});
  end

  // the code and Johnson copy are held inverted; the port's zero reads as
  // all ones, as steady as any other word
  assign read_state = state_count({read_sample[18:13], ~read_sample[12:0]}, 1'b1);

  // a sample's side of S_A; N wraps at 2^8, far beyond these distances
  assign compared       = step[2] ? state_x : step[3] ? state_y : state_z;
  assign compare_cycles = compared[12:5] - s_a[12:5];
  assign compare_states = {1'b0, compared[4:0]} - {1'b0, s_a[4:0]};
  assign at_or_after    = (compare_cycles == 8'd0) ? !compare_states[5] : !compare_cycles[7];

  // Choices from registered results only: k = d-2 (S_B(k) in X, S_B(k-1)
  // in Z) and k = d-1 (Y, X) settle in the cycle after edge k+5, k = d
  // (Z, Y) in the cycle after edge k+4
  logic settle_d2;
  logic settle_d1;
  logic settle_d0;

  assign settle_d2    = step[3] && after_2;
  assign settle_d1    = step[4] && !after_2 && after_1;
  assign settle_d0    = step[4] && !after_2 && !after_1;
  assign settle       = settle_d2 || settle_d1 || settle_d0;
  assign settle_at    = {6'b0, settle_d2 || settle_d1, settle_d0};
  assign settle_k     = {settle_d0, settle_d1, settle_d2};
  assign settle_prior = {settle_d2, settle_d0, settle_d1};

  // Search steps: a token that only the two registers it leaves and
  // enters see clocked
  for (genvar i = 1; i <= 5; i++) begin : g_step
    logic token_clk;
    logic token_in;
    if (i == 1) begin : g_first
      assign token_in = stamp;
    end else if (i == 5) begin : g_last
      assign token_in = step[4] && !after_2 && !after_1;
    end else begin : g_middle
      assign token_in = step[i - 1];
    end
    conv_ctrl_gate gate_token (.clk(rclk), .hold(!(token_in || step[i])), .gated(token_clk));
    always_ff @(posedge token_clk or negedge rst_n)
      if (!rst_n) step[i] <= 1'b0;
      else        step[i] <= token_in;
  end

  // Read port: one register a slot, in Gray order 00 01 11 10, so that
  // the decoder's input multiplexer is driven straight from registers.
  // It moves a slot on, or two, or stays; the comparison of this cycle
  // picks the slot of the next, as data. Sample k+8 is read in the cycle
  // after edge k+9, then the port closes.
  function automatic logic [3:0] port_next(input logic [3:0] p);
    port_next = {p[1], p[3], p[0], p[2]};
  endfunction

  function automatic logic [3:0] port_of(input logic [1:0] slot);
    port_of = 4'b0001 << slot;
  endfunction

  logic port_clk;
  logic settle_clk;

  conv_ctrl_gate gate_port (.clk(rclk), .hold(!(stamp || (|step[3:1]) || (|at_k[9:8]))),
                            .gated(port_clk));

  always_ff @(posedge port_clk or negedge rst_n)
    if (!rst_n)
      port <= '0;
    else if (stamp)
      port <= port_of(slot_prev(count_ptr ^ 2'b11));              // d-2; count_ptr is slot(d+1)
    else if (step[1])
      port <= port_next(port);                                    // d-1
    else if (step[2])
      port <= at_or_after ? port_next(port_next(port)) : port;    // d-3, or stay
    else if (step[3])
      port <= (!after_2 && !at_or_after) ? port_next(port) : port;   // d, or stay
    else if (at_k[8])
      port <= port_on_k ? port : port_next(port);                 // sample k's slot
    else
      port <= '0;

  conv_ctrl_gate gate_settle (.clk(rclk), .hold(!settle), .gated(settle_clk));

  // the port rests on d-1 or d, both sample k, or on d-3, sample k-1
  always_ff @(posedge settle_clk or negedge rst_n)
    if (!rst_n) begin
      port_on_k <= 1'b0;
      k_in      <= '0;
      prior_in  <= '0;
    end else begin
      port_on_k <= !settle_k[0];
      k_in      <= settle_k;
      prior_in  <= settle_prior;
    end

  // Decoded samples; sample k+8 goes where S_B(k-1) was
  logic x_clk;
  logic y_clk;
  logic z_clk;
  logic z_read;

  assign z_read = (step[3] && after_2) || (step[4] && !after_2 && !after_1);

  conv_ctrl_gate gate_x (.clk(rclk), .hold(!(step[1] || (at_k[9] && prior_in[0]))), .gated(x_clk));
  conv_ctrl_gate gate_y (.clk(rclk), .hold(!(step[2] || (at_k[9] && prior_in[1]))), .gated(y_clk));
  conv_ctrl_gate gate_z (.clk(rclk), .hold(!(z_read  || (at_k[9] && prior_in[2]))), .gated(z_clk));

  always_ff @(posedge x_clk or negedge rst_n)
    if (!rst_n) state_x <= '0;
    else        state_x <= read_state;

  always_ff @(posedge y_clk or negedge rst_n)
    if (!rst_n) state_y <= '0;
    else        state_y <= read_state;

  always_ff @(posedge z_clk or negedge rst_n)
    if (!rst_n) state_z <= '0;
    else        state_z <= read_state;

  // Comparison results
  logic after_2_clk;
  logic after_1_clk;
  logic confirm_clk;

  conv_ctrl_gate gate_after_2 (.clk(rclk), .hold(!step[2]), .gated(after_2_clk));
  conv_ctrl_gate gate_after_1 (.clk(rclk), .hold(!step[3]), .gated(after_1_clk));
  conv_ctrl_gate gate_confirm (.clk(rclk), .hold(!(step[4] || step[5])), .gated(confirm_clk));

  always_ff @(posedge after_2_clk or negedge rst_n)
    if (!rst_n) after_2 <= 1'b0;
    else        after_2 <= at_or_after;

  always_ff @(posedge after_1_clk or negedge rst_n)
    if (!rst_n) after_1 <= 1'b0;
    else        after_1 <= at_or_after;

  // set by the check on Z, or by step 4 when no check is due (k = d-1)
  always_ff @(posedge confirm_clk or negedge rst_n)
    if (!rst_n)       confirm <= 1'b0;
    else if (step[5]) confirm <= at_or_after;
    else              confirm <= !after_2 ? after_1 : !at_or_after;

  assign reference_en = stamp;

  always_ff @(posedge reference_clk or negedge rst_n)
    if (!rst_n) s_a <= '0;
    else        s_a <= state_a;

  // Freeze the code writes from the falling edge after the stamp, the
  // counter captures from the next rising edge; release both for sample
  // k+8. The freeze's clock is rclk's complement AND an enable from the
  // rising edge side, which parks low and changes only while rclk is high.
  logic freeze_en;
  logic freeze_clk;
  logic rclk_n;
  logic busy;                  // from the stamp to edge k+7
  logic busy_clk;

  conv_ctrl_gate gate_busy (.clk(rclk), .hold(!(stamp || at_k[6])), .gated(busy_clk));

  always_ff @(posedge busy_clk or negedge rst_n)
    if (!rst_n) busy <= 1'b0;
    else        busy <= stamp;

  assign rclk_n     = ~rclk;
  assign freeze_en  = stamp || at_k[7];
  assign count_hold = stamp || busy;

  conv_ctrl_and_gate gate_freeze (.clk(rclk_n), .pass(freeze_en), .gated(freeze_clk));

  always_ff @(posedge freeze_clk or negedge rst_n)
    if (!rst_n) frozen <= 1'b0;
    else        frozen <= stamp;

  // -------------------------------------------------------------------
  // Calibration: time of arrival, then D = S_B(k+8) - S_B(k)
  // -------------------------------------------------------------------

  // A token marks the cycle after edge k+i from the search's end: 6 the
  // differences with S_A; 7 time of arrival, history released; 8 re-arm
  // (sample k+8 comes on this cycle's falling edge); 9 sample k+8 read;
  // 10 its difference with S_B(k); 11 D and its range; 12 the division
  // starts. Only the two registers the token leaves and enters take a
  // clock.
  logic [12:0] state_k;        // S_B(k)
  logic [12:0] state_prior;    // S_B(k-1), then S_B(k+8)
  logic [13:0] after;          // S_B(k) - S_A, then S_B(k+8) - S_B(k)
  logic [13:0] prior;          // S_A - S_B(k-1)
  logic [13:0] after_k;
  logic [13:0] before_k;
  logic        nearer_k;
  logic [9:0]  toa;            // to the nearer of samples k-1 and k
  logic        from_prior;     // stamp taken from sample k-1
  logic        toa_good;       // confirmed, and in range
  logic [13:0] cal_span;
  logic        cal_good;       // D in range and above 8 toa
  logic [11:0] divisor;        // D below 4096, so LSB above 7.8 ps
  logic        divide_go;

  assign state_k     = ({13{k_in[0]}} & state_x) | ({13{k_in[1]}} & state_y) |
                       ({13{k_in[2]}} & state_z);
  assign state_prior = ({13{prior_in[0]}} & state_x) | ({13{prior_in[1]}} & state_y) |
                       ({13{prior_in[2]}} & state_z);

  for (genvar i = 5; i <= 12; i++) begin : g_at_k
    logic token_clk;
    logic token_in;
    if (i == 5) begin : g_first
      assign token_in = settle_at[i];
    end else begin : g_next
      assign token_in = settle_at[i] || at_k[i - 1];
    end
    conv_ctrl_gate gate_token (.clk(rclk), .hold(!(token_in || at_k[i])), .gated(token_clk));
    always_ff @(posedge token_clk or negedge rst_n)
      if (!rst_n) at_k[i] <= 1'b0;
      else        at_k[i] <= token_in;
  end

  assign after_en   = at_k[6] || at_k[10];
  assign prior_en   = at_k[6];
  assign toa_en     = at_k[7];
  assign divisor_en = at_k[11];
  assign phase_en   = at_k[12] || dropped;

  // after: S_B(k) - S_A, or S_B(k+8) - S_B(k); prior: S_A - S_B(k-1)
  always_ff @(posedge after_clk or negedge rst_n)
    if (!rst_n)
      after <= '0;
    else if (at_k[6])
      after <= {state_k[12:5] - s_a[12:5], {1'b0, state_k[4:0]} - {1'b0, s_a[4:0]}};
    else
      after <= {state_prior[12:5] - state_k[12:5], {1'b0, state_prior[4:0]} - {1'b0, state_k[4:0]}};

  always_ff @(posedge prior_clk or negedge rst_n)
    if (!rst_n) prior <= '0;
    else        prior <= {s_a[12:5] - state_prior[12:5], {1'b0, s_a[4:0]} - {1'b0, state_prior[4:0]}};

  // after_k <= before_k, from the differences: with dF within 34, the
  // cycles decide beyond one apart, and at one apart or none the states
  // do. Both spans lie in [0, 4607] for a confirmed k, where this equals
  // the comparison of the spans.
  logic [8:0] cycles_apart;
  logic [6:0] states_apart;

  assign cycles_apart = {1'b0, after[13:6]} - {1'b0, prior[13:6]};
  assign states_apart = {after[5], after[5:0]} - {prior[5], prior[5:0]};

  assign nearer_k = (cycles_apart == 9'd0)   ? $signed(states_apart) <= 0 :
                    (cycles_apart == 9'd1)   ? $signed(states_apart) <= -18 :
                    (cycles_apart == 9'h1ff) ? $signed(states_apart) <= 18 :
                                               cycles_apart[8];

  assign after_k  = span(after);
  assign before_k = span(prior);
  assign cal_span = after_k;

  always_ff @(posedge toa_clk or negedge rst_n)
    if (!rst_n) begin
      from_prior <= 1'b0;
      toa        <= '0;
      toa_good   <= 1'b0;
    end else begin
      from_prior <= !nearer_k;
      toa        <= nearer_k ? after_k[9:0] : before_k[9:0];
      toa_good   <= confirm && (nearer_k ? (after_k <= 14'd1023) : (before_k <= 14'd1023));
    end

  always_ff @(posedge divisor_clk or negedge rst_n)
    if (!rst_n) begin
      divisor  <= '0;
      cal_good <= 1'b0;
    end else begin
      divisor  <= cal_span[11:0];
      cal_good <= toa_good && (cal_span != 14'd0) && (cal_span[13:12] == 2'b00) &&
                  ({toa, 3'b000} < {1'b0, cal_span[11:0]});
    end

  assign divide_go = at_k[12] && cal_good;

  always_ff @(posedge phase_clk or negedge rst_n)
    if (!rst_n) dropped <= 1'b0;
    else        dropped <= at_k[12] && !cal_good;

  // -------------------------------------------------------------------
  // Division: round(32768 * toa / D), two quotient bits a cycle
  // -------------------------------------------------------------------

  // toa is at most half a period and D is eight periods, so the quotient
  // stays near 2048 or below: twelve bits, six steps. Each step sets the
  // partial remainder against D, 2D and 3D at once, one subtraction deep.
  // The numerator is toa * 2^15 + floor(D / 2), which rounds the quotient;
  // its low twelve bits come from D itself, two a step, and each quotient
  // digit lands in its own pair of registers.
  logic [7:1]  divide_at;      // one-hot: 1..6 steps, 7 the result
  logic        negate;         // stamp taken from sample k-1
  logic [13:0] divisor3;       // 3D
  logic [11:0] remainder;
  wire  [11:0] quotient;
  logic [11:0] numerator_low;
  logic [1:0]  next_bits;
  logic [13:0] partial;        // 4 * remainder + the next two numerator bits
  logic [14:0] less_1d;        // partial - D, sign in bit 14
  logic [14:0] less_2d;
  logic [14:0] less_3d;
  logic [1:0]  digit;
  logic [11:0] rem_next;
  logic        stepping;
  logic        finish;

  assign numerator_low = {1'b0, divisor[11:1]};

  // the numerator bits of each step are picked a step ahead
  function automatic logic [1:0] bits_for(input logic [11:0] low, input logic first,
                                          input logic [5:1] at);
    bits_for = low[11:10] & {2{first}};
    for (int i = 1; i < 6; i++)
      bits_for = bits_for | (low[11 - 2 * i -: 2] & {2{at[i]}});
  endfunction

  logic [1:0] bits_ahead;

  assign bits_ahead = bits_for(numerator_low, divide_go, divide_at[5:1]);

  // partial - m, sign in bit 14
  function automatic logic [14:0] less(input logic [13:0] p, input logic [13:0] m);
    less = {1'b0, p} - {1'b0, m};
  endfunction

  assign partial = {remainder, next_bits};
  assign less_1d = less(partial, {2'b0, divisor});
  assign less_2d = less(partial, {1'b0, divisor, 1'b0});
  assign less_3d = less(partial, divisor3);

  assign digit    = !less_3d[14] ? 2'd3 : !less_2d[14] ? 2'd2 : !less_1d[14] ? 2'd1 : 2'd0;
  assign rem_next = !less_3d[14] ? less_3d[11:0] : !less_2d[14] ? less_2d[11:0] :
                    !less_1d[14] ? less_1d[11:0] : partial[11:0];

  assign stepping     = |divide_at[6:1];
  assign finish       = divide_at[7];
  assign remainder_en = divide_go || stepping;
  assign divisor3_en  = divide_go;

  for (genvar i = 1; i <= 7; i++) begin : g_divide_at
    logic token_clk;
    logic token_in;
    if (i == 1) begin : g_first
      assign token_in = divide_go;
    end else begin : g_next
      assign token_in = divide_at[i - 1];
    end
    conv_ctrl_gate gate_token (.clk(rclk), .hold(!(token_in || divide_at[i])), .gated(token_clk));
    always_ff @(posedge token_clk or negedge rst_n)
      if (!rst_n) divide_at[i] <= 1'b0;
      else        divide_at[i] <= token_in;
  end

  always_ff @(posedge divisor3_clk or negedge rst_n)
    if (!rst_n) begin
      divisor3 <= '0;
      negate   <= 1'b0;
    end else begin
      divisor3 <= {2'b0, divisor} + {1'b0, divisor, 1'b0};
      negate   <= from_prior;
    end

  always_ff @(posedge remainder_clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      next_bits <= '0;
    end else begin
      remainder <= divide_go ? {toa[8:0], 3'b000} : rem_next;   // below D, so toa below 512 here
      next_bits <= bits_ahead;
    end

  for (genvar i = 0; i < 6; i++) begin : g_digit
    logic       digit_clk;
    logic [1:0] pair;
    conv_ctrl_gate gate_digit (.clk(rclk), .hold(!divide_at[i + 1]), .gated(digit_clk));
    always_ff @(posedge digit_clk or negedge rst_n)
      if (!rst_n) pair <= '0;
      else        pair <= digit;
    assign quotient[11 - 2 * i -: 2] = pair;
  end

  // -------------------------------------------------------------------
  // Outputs
  // -------------------------------------------------------------------

  // The offset's subtractor sees the quotient only as it is stored
  logic [11:0] quotient_out;
  logic [13:0] offset;

  assign quotient_out = quotient & {12{finish}};
  assign offset       = negate ? 14'd4096 - {2'b00, quotient_out} : {2'b00, quotient_out};

  assign valid_en = finish || TS_VALID;
  assign out_en   = finish;

  always_ff @(posedge valid_clk or negedge rst_n)
    if (!rst_n) TS_VALID <= 1'b0;
    else        TS_VALID <= finish;

  always_ff @(posedge out_clk or negedge rst_n)
    if (!rst_n) begin
      TS_OFFSET <= '0;
      CAL       <= '0;
    end else begin
      TS_OFFSET <= offset;
      CAL       <= {4'b0000, divisor};
    end

  // One for every edge that is not stamped
  logic [7:0] miss_next;

  assign miss_next = MISS + {5'b0, new_edges} - {7'b0, stamp} + {7'b0, dropped};
  assign miss_en   = dropped || edges_seen;

  always_ff @(posedge miss_clk or negedge rst_n)
    if (!rst_n) MISS <= '0;
    else        MISS <= miss_next;

  // -------------------------------------------------------------------
  // Arming and level enables
  // -------------------------------------------------------------------

  assign arm_en   = (arm_state == WAKE) || open_now || opena || stamp ||
                    (arm_state == BUSY && rearm) ||
                    (arm_state == BLANK && (edges_seen || blank_count == 2'd2));
  assign blank_en = open_now ||
                    (arm_state == BLANK && !edges_seen && blank_count != 2'd2);
  assign ready_en = !READY;

  // In BUSY the level is read only at re-arm, in the cycle after edge
  // k+8, so the synchroniser is clocked there and on the two edges before
  assign level_en = !armed &&
                    !(arm_state == BUSY && !(|at_k[8:6]));

endmodule

// =====================================================================
// Cells kept whole through synthesis, so that no optimisation moves a
// bank input or a clock past them
// =====================================================================

// Bank hold gate: NOT(d AND pass), all ones while pass is low
(* keep_hierarchy *)
module conv_ctrl_hold #(
  parameter int WIDTH = 1
) (
  input  logic [WIDTH-1:0] d,
  input  logic             pass,
  output logic [WIDTH-1:0] q_n
);
  assign q_n = ~(d & {WIDTH{pass}});
endmodule

// Clock gate for rising-edge registers: hold changes only while clk is high
(* keep_hierarchy *)
module conv_ctrl_gate (
  input  logic clk,
  input  logic hold,
  output logic gated
);
  assign gated = clk | hold;
endmodule

// Clock gate for registers written on clk's falling edge, parked high:
// pass changes only while clk is low
(* keep_hierarchy *)
module conv_ctrl_fall_gate (
  input  logic clk,
  input  logic pass,
  output logic gated
);
  assign gated = ~(clk & pass);
endmodule

// Clock gate parked low: pass changes only while clk is low
(* keep_hierarchy *)
module conv_ctrl_and_gate (
  input  logic clk,
  input  logic pass,
  output logic gated
);
  assign gated = clk & pass;
endmodule
