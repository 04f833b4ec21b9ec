// =====================================================================
// conv_ctrl.sv : conversion logic, bank samples to timestamps
// =====================================================================

`timescale 1ns / 1ps

module conv_ctrl #(
  // Johnson change zones as the logic sees them: earliest and latest fine
  // state F in tenths of a state, LAST below FIRST for a zone that wraps.
  // The union over every corner and both temperature ends of the prescaler
  // bench (schematic): jp 12.98 to 14.60, jl 4.15 to 7.08, rounded outward.
  parameter int JP_ZONE_FIRST = 129,
  parameter int JP_ZONE_LAST  = 147,
  parameter int JL_ZONE_FIRST = 41,
  parameter int JL_ZONE_LAST  = 72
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
  // Coarse windows from the zones
  // -------------------------------------------------------------------

  // Tenths of a state on a circle of 180, laid out from the jp zone on:
  // jp zone, gap, jl zone, gap. jp is read from a switch point in the gap
  // after its own zone, jl from one in the gap after its zone, each on the
  // whole state farthest from both zones.
  localparam int TURN = 180;

  function automatic int unwrapped(input int first, input int last);
    unwrapped = (last < first) ? last + TURN : last;
  endfunction

  function automatic int not_before(input int point, input int reference);
    not_before = point;
    while (not_before < reference) not_before = not_before + TURN;
  endfunction

  function automatic int clearance(input int point, input int low, input int high);
    clearance = (point - low < high - point) ? point - low : high - point;
  endfunction

  function automatic int switch_point(input int low, input int high);
    int a;
    a = ((low + high) / 20) * 10;
    if (a + 10 <= high && clearance(a + 10, low, high) > clearance(a, low, high))
      a = a + 10;
    switch_point = a;
  endfunction

  localparam int JP_LAST   = unwrapped(JP_ZONE_FIRST, JP_ZONE_LAST);
  localparam int JL_FIRST  = not_before(JL_ZONE_FIRST, JP_LAST);
  localparam int JL_LAST   = JL_FIRST + unwrapped(JL_ZONE_FIRST, JL_ZONE_LAST) - JL_ZONE_FIRST;
  localparam int JP_NEXT   = JP_ZONE_FIRST + TURN;

  localparam int SWITCH_JP = switch_point(JP_LAST, JL_FIRST);
  localparam int SWITCH_JL = switch_point(JL_LAST, JP_NEXT);
  localparam int MARGIN_JP = clearance(SWITCH_JP, JP_LAST, JL_FIRST);
  localparam int MARGIN_JL = clearance(SWITCH_JL, JL_LAST, JP_NEXT);

  localparam int FIRST_JP  = (SWITCH_JP / 10) % 18;    // first state read on jp
  localparam int FIRST_JL  = (SWITCH_JL / 10) % 18;    // first state read on jl
  localparam int JP_STATES = (FIRST_JL - FIRST_JP + 18) % 18;

  // jl copies the count jp set before jl's own clock edge, so it reads
  // one cycle behind where its zone comes round before jp's
  localparam int LATE_JL   = (JL_ZONE_FIRST < JP_ZONE_FIRST) ? 1 : 0;

  if (JP_ZONE_FIRST < 0 || JP_ZONE_FIRST >= TURN || JP_ZONE_LAST < 0 || JP_ZONE_LAST >= TURN ||
      JL_ZONE_FIRST < 0 || JL_ZONE_FIRST >= TURN || JL_ZONE_LAST < 0 || JL_ZONE_LAST >= TURN)
  begin : g_zone_range
    $error("zone edges lie outside 0 to 179 tenths of a state");
  end

  if (JL_LAST >= JP_NEXT || JP_STATES == 0) begin : g_zone_overlap
    $error("the jp and jl zones overlap or leave no window");
  end

  if (MARGIN_JL < 15 || MARGIN_JP < 15) begin : g_zone_margin
    $error("a zone edge lies nearer than 1.5 states to a switch point");
  end

  // -------------------------------------------------------------------
  // Sample decoding
  // -------------------------------------------------------------------

  // Bubble correction: majority of each bit and its circular neighbours,
  // complemented across the wrap
  function automatic logic [8:0] vote(input logic [8:0] q);
    logic [10:0] x;
    x = {~q[0], q, ~q[8]};
    for (int i = 0; i < 9; i++)
      vote[i] = (x[i] & x[i+1]) | (x[i] & x[i+2]) | (x[i+1] & x[i+2]);
  endfunction

  // Edge encoder: F = k (1..8) at a falling edge between bits k-1 and k,
  // 9 + k at a rising one, 9 with all bits high and 0 with none
  function automatic logic [4:0] fine_state(input logic [8:0] m);
    fine_state = (m[0] && m[8]) ? 5'd9 : 5'd0;
    for (int k = 1; k < 9; k++) begin
      if (m[k-1] && !m[k]) fine_state = fine_state | 5'(k);
      if (!m[k-1] && m[k]) fine_state = fine_state | 5'(9 + k);
    end
  endfunction

  // jp in states FIRST_JP .. FIRST_JL-1. Bit j of {~m, m} is high in
  // states j+1 .. j+9, so one bit selects nine states and two any other
  // number.
  function automatic logic read_jp(input logic [8:0] m);
    logic [17:0] x;
    x = {~m, m};
    if (JP_STATES == 9)
      read_jp = x[(FIRST_JP + 17) % 18];
    else if (JP_STATES < 9)
      read_jp = x[(FIRST_JP + 17) % 18] & x[(FIRST_JL + 8) % 18];
    else
      read_jp = x[(FIRST_JP + 17) % 18] | x[(FIRST_JL + 8) % 18];
  endfunction

  // Johnson 0000 0001 0011 0111 1111 1110 1100 1000 to 0..7
  function automatic logic [2:0] johnson_index(input logic [3:0] j);
    johnson_index = {j[3], j[1] ^ j[3], ^j};
  endfunction

  function automatic logic [4:0] gray_to_binary(input logic [4:0] g);
    for (int i = 0; i < 5; i++)
      gray_to_binary[i] = ^(g >> i);
  endfunction

  // Per state F: {F below the jp zone, jl's lag behind jp's count K},
  // the lag 0 where jp is read
  function automatic logic [53:0] state_table();
    int lag;
    for (int f = 0; f < 18; f++) begin
      lag = LATE_JL + ((10 * f + 5 < JL_ZONE_FIRST) ? 1 : 0) -
            ((10 * f + 5 < JP_ZONE_FIRST) ? 1 : 0);
      if (((f - FIRST_JP + 18) % 18) < JP_STATES) lag = 0;
      state_table[3 * f +: 3] = {(10 * f + 5 < JP_ZONE_FIRST) ? 1'b1 : 1'b0, 2'(lag & 3)};
    end
  endfunction

  localparam logic [53:0] STATE_TABLE = state_table();

  // {N, F}: N counts ring cycles in eight bits, F the state. jp steps K in
  // its zone, so N = K - 1 + [F below the zone]; the constant is dropped.
  // K = 8 floor(K/8) + (K mod 8), floor(K/8) from C away from C's own
  // change (K mod 8 = 4) and from C' elsewhere; C' = C - (C[0] ^ C'[0]).
  // A count of seven that carries into N's fourth bit is C exactly.
  function automatic logic [12:0] state_count(input logic [8:0] code, input logic [7:0] johnson,
                                              input logic [5:0] count);
    logic [8:0] m;
    logic [4:0] f;
    logic [2:0] entry;
    logic [2:0] k;
    logic [2:0] n_low;
    logic [4:0] c;
    logic [4:0] c_copy;
    logic [4:0] c_less;
    logic [4:0] cycles;
    m      = vote(code);
    f      = fine_state(m);
    entry  = (f < 5'd18) ? STATE_TABLE[3 * f +: 3] : 3'b000;
    k      = johnson_index(read_jp(m) ? johnson[3:0] : johnson[7:4]) + {1'b0, entry[1:0]};
    n_low  = k + {2'b0, entry[2]};
    c      = gray_to_binary(count[5:1]);
    c_copy = c - {4'b0, c[0] ^ count[0]};
    c_less = c - 5'd1;
    case (k)
      3'd0, 3'd1: cycles = c;
      3'd6:       cycles = c_less;
      3'd7:       cycles = entry[2] ? c : c_less;
      default:    cycles = c_copy;
    endcase
    state_count = {cycles, n_low, f};
  endfunction

  // X = 18 dN + dF of two state counts a few periods apart, dN = N_x - N_y
  // modulo 256 taken as signed, where the top two bits of N show a wrap.
  // One sum, so that it maps to a carry-save tree:
  // 18 N_x + F_x - 18 N_y - F_y + 4608 wrap.
  function automatic logic [12:0] span(input logic [12:0] x, input logic [12:0] y);
    logic [12:0] wrap;
    if (x[12:11] == 2'b00 && y[12:11] == 2'b11)
      wrap = 13'd4608;
    else if (x[12:11] == 2'b11 && y[12:11] == 2'b00)
      wrap = -13'd4608;
    else
      wrap = 13'd0;
    span = {1'b0, x[12:5], 4'b0} + {4'b0, x[12:5], 1'b0} + {8'b0, x[4:0]} -
           {1'b0, y[12:5], 4'b0} - {4'b0, y[12:5], 1'b0} - {8'b0, y[4:0]} + wrap;
  endfunction

  // (x + y) mod 18 for states x and y, as 0 .. 17
  function automatic logic [4:0] modular_sum(input logic [4:0] x, input logic [4:0] y);
    logic [5:0] t;
    t = {1'b0, x} + {1'b0, y};
    modular_sum = (t >= 6'd18) ? 5'(t - 6'd18) : t[4:0];
  endfunction

  // (x - y) mod 18 for states x and y, as -9 .. 8
  function automatic logic [4:0] wrap_difference(input logic [4:0] x, input logic [4:0] y);
    logic signed [5:0] d;
    d = $signed({1'b0, x}) - $signed({1'b0, y});
    if (d < -6'sd9)      wrap_difference = 5'(d + 6'sd18);
    else if (d > 6'sd8)  wrap_difference = 5'(d - 6'sd18);
    else                 wrap_difference = d[4:0];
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
  // Coarse counter (div domain)
  // -------------------------------------------------------------------

  // C in Gray code, so a capture mid-change reads C or C+1. Each bit is
  // clocked only on the div edge that flips it: its hold follows from the
  // count, which settles while div is high. count_odd is C's parity; the
  // copy on the falling edge keeps only that bit.
  logic [4:0] count_gray;
  logic [4:0] count_flip;
  logic       count_odd;
  logic       copy_low;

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
      for (int i = 0; i < 4; i++) begin
        if (count_gray[i] && !seen) count_flip[i+1] = 1'b1;
        seen = seen | count_gray[i];
      end
      if (!seen) count_flip[4] = 1'b1;
    end
  end

  for (genvar i = 0; i < 5; i++) begin : g_count
    logic bit_clk;
    conv_ctrl_gate gate_bit (.clk(div), .hold(!count_flip[i]), .gated(bit_clk));
    always_ff @(posedge bit_clk or negedge lrst_n)
      if (!lrst_n) count_gray[i] <= 1'b0;
      else         count_gray[i] <= ~count_gray[i];
  end

  always_ff @(negedge div or negedge lrst_n)
    if (!lrst_n) copy_low <= 1'b0;
    else         copy_low <= count_odd;

  // {C Gray, C'[0]} as bank B closes, on every rising edge, and as bank A
  // closes
  logic [5:0] count_now;
  logic [5:0] count_a;

  always_ff @(posedge rclk or negedge lrst_n)
    if (!lrst_n) count_now <= '0;
    else         count_now <= {count_gray, copy_low};

  always_ff @(negedge ga)
    count_a <= {count_gray, copy_low};

  // -------------------------------------------------------------------
  // Frame phase and bank B's gate
  // -------------------------------------------------------------------

  // The phase counts samples from the first frame edge on the falling
  // edge, each bit clocked only on the edges that flip it, through NOT
  // rclk OR a hold that follows the phase while rclk is low. Its low bit
  // toggles every cycle, and openb is that bit against its copy on the
  // rising edge: high from just after the capture on the falling edge to
  // the next rising edge. Until rst_n, openb rises after the first rising
  // edge that follows lrst_n (reset_sync[0]), while REFCLK is high, so the
  // gate driver opens bank B when REFCLK falls and it holds the first
  // frame's sample on the edge that releases the logic. Raised at lrst_n
  // itself, at any phase, openb could open a runt pulse that the next
  // REFCLK edge closes.
  logic [2:0] phase;
  logic [2:1] phase_flip;
  logic       parity_rise;

  assign phase_flip = {phase[1] & phase[0], phase[0]};

  // The low bit flips on every falling edge, on rclk itself: a register
  // of the tree's shallow register branch, so that openb leaves early
  always_ff @(negedge rclk or negedge rst_n)
    if (!rst_n) phase[0] <= 1'b0;
    else        phase[0] <= ~phase[0];

  for (genvar i = 1; i < 3; i++) begin : g_phase
    logic bit_clk;
    conv_ctrl_fall_hold_gate gate_bit (.clk(rclk), .hold(!phase_flip[i]), .gated(bit_clk));
    always_ff @(posedge bit_clk or negedge rst_n)
      if (!rst_n) phase[i] <= 1'b0;
      else        phase[i] <= ~phase[i];
  end

  always_ff @(posedge rclk or negedge rst_n)
    if (!rst_n) parity_rise <= 1'b0;
    else        parity_rise <= phase[0];

  conv_ctrl_open open_b (.first(reset_sync[0]), .rst_n(rst_n), .fall(phase[0]), .rise(parity_rise),
                         .open(openb));

  // -------------------------------------------------------------------
  // Gated clocks
  // -------------------------------------------------------------------

  // Every enable comes from registers on rclk's rising edge, so it settles
  // while rclk is high. Rising-edge groups take rclk OR hold, parked high;
  // falling-edge groups take NOT rclk AND enable, parked low. Each gate
  // takes rclk itself, one cell from the root, so that the stock clock
  // tree builder buffers the net behind it (behind a second gate or an
  // inverter it leaves the net to the gate alone). The library's flop has
  // no enable, so a register that holds gets a clock of its own rather
  // than a feedback multiplexer.

  logic sync_en;
  logic seen_en;
  logic level_en;
  logic arm_en;
  logic ready_en;
  logic miss_en;
  logic stamp_token_en;
  logic frame_token_en;
  logic frame_en;
  logic out_en;

  logic sync_clk;
  logic seen_clk;
  logic level_clk;
  logic arm_clk;
  logic ready_clk;
  logic miss_clk;
  logic stamp_token_clk;
  logic frame_token_clk;
  logic frame_clk;
  logic out_clk;

  conv_ctrl_gate gate_sync        (.clk(rclk), .hold(!sync_en),          .gated(sync_clk));
  conv_ctrl_gate gate_seen        (.clk(rclk), .hold(!seen_en),          .gated(seen_clk));
  conv_ctrl_gate gate_level       (.clk(rclk), .hold(!level_en),         .gated(level_clk));
  conv_ctrl_gate gate_arm         (.clk(rclk), .hold(!arm_en),           .gated(arm_clk));
  conv_ctrl_gate gate_ready       (.clk(rclk), .hold(!ready_en),         .gated(ready_clk));
  conv_ctrl_gate gate_miss        (.clk(rclk), .hold(!miss_en),          .gated(miss_clk));
  conv_ctrl_gate gate_stamp_token (.clk(rclk), .hold(!stamp_token_en),   .gated(stamp_token_clk));
  conv_ctrl_gate gate_frame_token (.clk(rclk), .hold(!frame_token_en),   .gated(frame_token_clk));
  conv_ctrl_gate gate_frame       (.clk(rclk), .hold(!frame_en),         .gated(frame_clk));
  conv_ctrl_gate gate_out         (.clk(rclk), .hold(!out_en),           .gated(out_clk));

  // -------------------------------------------------------------------
  // Hit edges: Johnson count in the hitc domain, read on rclk
  // -------------------------------------------------------------------

  // Two bits count up to three edges between two rclk edges; HIT pulses
  // of 1 ns and more bring at most two
  function automatic logic [1:0] johnson2_binary(input logic [1:0] j);
    johnson2_binary = {j[1], j[1] ^ j[0]};
  endfunction

  logic [1:0] hit_count;

  always_ff @(posedge hitc or negedge lrst_n)
    if (!lrst_n) hit_count <= '0;
    else         hit_count <= {hit_count[0], ~hit_count[1]};

  // hit_meta opens a stamp: the capture enable and the state register it
  // feeds leave it half a cycle and a cycle to settle. hit_sync, a cycle
  // later, and hit_seen account the edges.
  logic [1:0] hit_meta;
  logic [1:0] hit_sync;
  logic [1:0] hit_seen;
  logic [1:0] new_edges;
  logic       edges_seen;

  always_ff @(posedge rclk or negedge rst_n)
    if (!rst_n) hit_meta <= '0;
    else        hit_meta <= hit_count;

  assign sync_en = hit_meta != hit_sync;

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) hit_sync <= '0;
    else        hit_sync <= hit_meta;

  assign edges_seen = hit_sync != hit_seen;
  assign new_edges  = johnson2_binary(hit_sync) - johnson2_binary(hit_seen);
  assign seen_en    = edges_seen;

  always_ff @(posedge seen_clk or negedge rst_n)
    if (!rst_n) hit_seen <= '0;
    else        hit_seen <= hit_sync;

  // Level of HIT; reads high until two samples are in
  logic [1:0] level_sync;
  logic       hit_high;

  always_ff @(posedge level_clk or negedge lrst_n)
    if (!lrst_n) level_sync <= 2'b11;
    else         level_sync <= {level_sync[0], hitc};

  assign hit_high = level_sync[1];

  // -------------------------------------------------------------------
  // Arming of bank A
  // -------------------------------------------------------------------

  // opena is high for one cycle from edge o, and bank A opens within it.
  // An edge in hit_meta at o or o+1 may predate the opening: it is a miss,
  // and bank A opens again once HIT is low. From o+2 the first new edge is
  // stamped if READY was high a cycle before; the stamp's edge m is
  // followed by bank A's read on the falling edge m+1.5, and bank A opens
  // again from m+3.
  typedef enum logic [2:0] {
    WAKE,       // first cycle out of reset
    WAIT_LOW,   // waiting for HIT low
    BLANK,      // opened; an edge at o may predate it
    LAST_BLANK, // an edge at o+1 may predate it
    ARMED,      // the next edge is stamped
    BUSY,       // bank A read on the next falling edge
    LAST_BUSY   // opens from the next edge, HIT low
  } arm_state_t;

  (* fsm_encoding = "none" *)
  arm_state_t arm_state;
  arm_state_t arm_next;
  logic [1:0] reference;       // hit_meta as bank A opened
  logic       ready_late;      // READY a cycle ago
  logic       fresh_edge;      // hit_meta moved since the opening
  logic       open_now;
  logic       armed;           // arm_state is ARMED and READY was high a cycle before
  logic       stamp;           // this cycle's edge is stamped

  assign fresh_edge = hit_meta != reference;
  assign stamp      = armed && fresh_edge;
  assign open_now   = !hit_high && (arm_state == WAKE || arm_state == WAIT_LOW ||
                                    arm_state == LAST_BUSY);

  always_comb begin
    arm_next = arm_state;
    if (open_now)
      arm_next = BLANK;
    else
      case (arm_state)
        WAKE:       arm_next = WAIT_LOW;
        BLANK:      if (fresh_edge) arm_next = WAIT_LOW; else arm_next = LAST_BLANK;
        LAST_BLANK: if (fresh_edge) arm_next = WAIT_LOW; else arm_next = ARMED;
        ARMED:      if (stamp) arm_next = BUSY; else if (fresh_edge) arm_next = WAIT_LOW;
        BUSY:       arm_next = LAST_BUSY;
        default:    arm_next = WAIT_LOW;
      endcase
  end

  assign arm_en = arm_next != arm_state || opena || (armed != (arm_next == ARMED && READY));

  always_ff @(posedge arm_clk or negedge rst_n)
    if (!rst_n) begin
      arm_state <= WAKE;
      opena     <= 1'b0;
      reference <= '0;
      armed     <= 1'b0;
    end else begin
      arm_state <= arm_next;
      opena     <= open_now;
      if (open_now) reference <= hit_meta;
      armed     <= arm_next == ARMED && READY;
    end

  // The level rests only while armed and waiting; from the stamp's edge
  // on it takes two samples before LAST_BUSY reads it
  assign level_en = arm_state != ARMED || fresh_edge;

  // -------------------------------------------------------------------
  // Frames and READY
  // -------------------------------------------------------------------

  // frame_edge is high in the cycle after frame edge b, the first of them
  // the edge that releases rst_n; frame_odd is the parity of that edge's
  // frame count. READY rises on b1+1, once the first frame's end sample
  // is in. The first stamp's edge is b1+2 at the earliest, its decode at
  // b1+3.5, where the first period modulo 18 is in, and its load at
  // b1+6.5, after the first D.
  logic frame_edge;
  logic started;               // past the first frame edge
  logic frame_odd;

  assign frame_en = frame_edge || phase == 3'b000;

  always_ff @(posedge frame_clk or negedge rst_n)
    if (!rst_n) begin
      frame_edge <= 1'b1;
      started    <= 1'b0;
      frame_odd  <= 1'b0;
    end else begin
      frame_edge <= phase == 3'b000;
      started    <= 1'b1;
      frame_odd  <= frame_odd ^ (phase == 3'b000);
    end

  assign ready_en = !READY || !ready_late;

  always_ff @(posedge ready_clk or negedge rst_n)
    if (!rst_n) begin
      READY      <= 1'b0;
      ready_late <= 1'b0;
    end else begin
      READY      <= READY | (frame_edge & started);
      ready_late <= READY;
    end

  // -------------------------------------------------------------------
  // Stage tokens
  // -------------------------------------------------------------------

  // One-hot tokens on the rising edge time the falling-edge stages: bank
  // B is taken on the falling edge of the cycle that enables it, decoded
  // on the next, and so on. A stamp's edge m puts its token in stage 1 at
  // m+1, a frame edge b at b+1; the first frame edge, before READY, makes
  // no span. Stamps and frames have a token clock each.
  logic       take;            // bank B taken on this cycle's falling edge
  logic [4:1] stamp_at;        // decode, span, cases, load
  logic [3:1] frame_at;        // decode, difference, D
  logic [1:0] loading;         // divider loaded on this cycle's falling edge
  logic       turn;            // divider of the next stamp

  assign take           = stamp || frame_edge;
  assign stamp_token_en = stamp || (|stamp_at);
  assign frame_token_en = frame_edge || (|frame_at);

  always_ff @(posedge stamp_token_clk or negedge rst_n)
    if (!rst_n) begin
      stamp_at <= '0;
      loading  <= '0;
    end else begin
      stamp_at <= {stamp_at[3:1], stamp};
      loading  <= {stamp_at[3] && turn, stamp_at[3] && !turn};
    end

  always_ff @(posedge frame_token_clk or negedge rst_n)
    if (!rst_n) frame_at <= '0;
    else        frame_at <= {frame_at[2], frame_at[1] & READY, frame_edge};

  // -------------------------------------------------------------------
  // Bank B samples
  // -------------------------------------------------------------------

  logic take_clk;
  logic decode_clk;
  logic frame_clk0;
  logic frame_clk1;
  logic span_clk;
  logic file_clk0;
  logic file_clk1;
  logic cases_clk;

  conv_ctrl_fall_gate gate_take   (.clk(rclk),       .pass(take),                        .gated(take_clk));
  conv_ctrl_fall_gate gate_decode (.clk(rclk),  .pass(stamp_at[1]),                 .gated(decode_clk));
  conv_ctrl_fall_gate gate_frame0 (.clk(rclk),  .pass(frame_at[1] && !frame_odd),   .gated(frame_clk0));
  conv_ctrl_fall_gate gate_frame1 (.clk(rclk),  .pass(frame_at[1] && frame_odd),    .gated(frame_clk1));
  conv_ctrl_fall_gate gate_span   (.clk(rclk),  .pass(stamp_at[2]),                 .gated(span_clk));
  conv_ctrl_fall_gate gate_file0  (.clk(rclk),  .pass(frame_at[3] && !frame_odd),   .gated(file_clk0));
  conv_ctrl_fall_gate gate_file1  (.clk(rclk),  .pass(frame_at[3] && frame_odd),    .gated(file_clk1));
  conv_ctrl_fall_gate gate_cases  (.clk(rclk),  .pass(stamp_at[3]),                 .gated(cases_clk));

  // The taken sample: bank B, held since the rising edge, and the count of
  // that edge. Its inputs pass one AND gate each, open only in the cycle
  // that takes them, so that an idle bank toggles nothing behind them.
  logic [22:0] taken_in;
  logic [22:0] taken;          // {count, jb, qb}
  logic [2:0]  taken_phase;    // phase of the edge
  logic        taken_odd;      // frame parity of the last frame edge at or before it

  conv_ctrl_pass #(.WIDTH(23)) pass_taken (.d({count_now, jb, qb}), .pass(take), .q(taken_in));

  always_ff @(posedge take_clk) begin
    taken       <= taken_in;
    taken_phase <= phase;
    taken_odd   <= frame_odd;
  end

  // Sample m-1, for a hit in the first half of its period, taken twice
  // as bank A closes. The early one is taken on the falling edge after a
  // high rclk phase in which bank A was closed, through a latch that reads
  // the closing only while rclk is high, and serves hits more than three
  // quarters of a period before m; the late one is taken at the closing,
  // while bank B still holds the sample of the last rising edge, and
  // serves the rest, where rclk may already be low.
  logic [8:0] early;
  logic [8:0] early_in;
  logic       early_done;
  logic       early_clk;
  logic [8:0] late;
  logic       closed_n;        // reset of the done flag: lrst_n low or bank A open

  assign closed_n = lrst_n & ~ga;

  conv_ctrl_latch_gate gate_early (.clk(rclk), .pass(~ga & ~early_done), .gated(early_clk));
  conv_ctrl_pass #(.WIDTH(9)) pass_early (.d(qb), .pass(~ga), .q(early_in));

  always_ff @(posedge early_clk or negedge closed_n)
    if (!closed_n) early_done <= 1'b0;
    else           early_done <= 1'b1;

  always_ff @(posedge early_clk)
    early <= early_in;

  always_ff @(negedge ga)
    late <= qb;

  // -------------------------------------------------------------------
  // Stage 1: decode, falling edge m+1.5 (b+1.5)
  // -------------------------------------------------------------------

  // Bank A is read here: closed since the hit, open again only from m+3.
  // Later stages read these registers directly; the next stamp writes
  // them five cycles later at the earliest.
  logic [12:0] taken_state;
  logic [12:0] state_m;        // S_B(m)
  logic [12:0] state_hit;      // S_A
  logic [9:0]  period_estimate; // D/8 of the newest frame and its count modulo 18
  logic [4:0]  period_modulo;
  logic [4:0]  fine_early;     // F of sample m-1 plus D/8 modulo 18, each sample
  logic [4:0]  fine_late;
  logic [2:0]  phase_m;        // edge m's place in its frame
  logic        odd_m;          // parity of the last frame edge at or before m
  logic [12:0] frame_state [0:1];

  assign taken_state = state_count(taken[8:0], taken[16:9], taken[22:17]);

  always_ff @(posedge decode_clk) begin
    state_m    <= taken_state;
    state_hit  <= state_count(qa, ja, count_a);
    fine_early <= modular_sum(fine_state(vote(early)), period_modulo);
    fine_late  <= modular_sum(fine_state(vote(late)), period_modulo);
    phase_m    <= taken_phase;
    odd_m      <= taken_odd;
  end

  always_ff @(posedge frame_clk0) frame_state[0] <= taken_state;
  always_ff @(posedge frame_clk1) frame_state[1] <= taken_state;

  // -------------------------------------------------------------------
  // Stage 2: spans, falling edge m+2.5 (b+2.5)
  // -------------------------------------------------------------------

  // Frames: D = S_B(b) - S_B(b-8) in two steps, the difference of the
  // counts at b+2.5 and D at b+3.5, into the slot of the frame's parity.
  // D below 4096 states (an LSB above 7.8 ps) is valid.
  logic [11:0] divisor_slot [0:1];
  logic [1:0]  slot_valid;
  logic        frame_newer;    // slot of the newer frame state
  logic [7:0]  frame_cycles;   // N_b - N_(b-8), modulo 256
  logic [5:0]  frame_states;   // F_b - F_(b-8)
  logic [12:0] frame_divisor;
  logic        newer_clk;
  logic        difference_clk;
  logic        estimate_clk;

  conv_ctrl_fall_gate gate_newer      (.clk(rclk), .pass(frame_at[1]), .gated(newer_clk));
  conv_ctrl_fall_gate gate_difference (.clk(rclk), .pass(frame_at[2]), .gated(difference_clk));
  conv_ctrl_fall_gate gate_estimate   (.clk(rclk), .pass(frame_at[3]), .gated(estimate_clk));

  always_ff @(posedge newer_clk)
    frame_newer <= frame_odd;

  always_ff @(posedge difference_clk) begin
    frame_cycles <= frame_state[frame_newer][12:5] - frame_state[!frame_newer][12:5];
    frame_states <= {1'b0, frame_state[frame_newer][4:0]} - {1'b0, frame_state[!frame_newer][4:0]};
  end

  assign frame_divisor = {1'b0, frame_cycles, 4'b0} + {4'b0, frame_cycles, 1'b0} +
                         {{7{frame_states[5]}}, frame_states};

  always_ff @(posedge file_clk0 or negedge rst_n)
    if (!rst_n) slot_valid[0] <= 1'b0;
    else        slot_valid[0] <= !frame_divisor[12] && frame_divisor != 13'd0;

  always_ff @(posedge file_clk1 or negedge rst_n)
    if (!rst_n) slot_valid[1] <= 1'b0;
    else        slot_valid[1] <= !frame_divisor[12] && frame_divisor != 13'd0;

  always_ff @(posedge file_clk0) divisor_slot[0] <= frame_divisor[11:0];
  always_ff @(posedge file_clk1) divisor_slot[1] <= frame_divisor[11:0];

  // The period estimate round(D/8) = floor((D+4)/8) of the newest frame,
  // from b+3.5, and its count modulo 18, floor(((D+4) mod 144)/8), from
  // b+2.5 straight from the states, as D mod 144 needs only the low three
  // bits of dN. A stamp decoded at b+2.5 or earlier reads the older pair,
  // one decoded from b+3.5 on the newer, each a stage apart. The count is
  // formed for either slot as the newer, and the slot chosen last.
  function automatic logic [4:0] period_count(input logic [12:0] newer, input logic [12:0] older);
    logic [2:0]        cycles;
    logic signed [8:0] t;
    cycles = newer[7:5] - older[7:5];
    t      = $signed({1'b0, cycles, 4'b0} + {4'b0, cycles, 1'b0}) +
             $signed({4'b0, newer[4:0]}) - $signed({4'b0, older[4:0]}) + 9'sd4;
    if (t < 0)              t = t + 9'sd144;
    else if (t >= 9'sd144)  t = t - 9'sd144;
    period_count = t[7:3];
  endfunction

  logic [4:0] count_1_newer;
  logic [4:0] count_0_newer;

  assign count_1_newer = period_count(frame_state[1], frame_state[0]);
  assign count_0_newer = period_count(frame_state[0], frame_state[1]);

  always_ff @(posedge difference_clk)
    period_modulo <= frame_newer ? count_1_newer : count_0_newer;

  always_ff @(posedge estimate_clk)
    period_estimate <= 10'((frame_divisor + 13'd4) >> 3);

  // Stamps: X = S_B(m) - S_A, and the count of sample m-1 for both of
  // its samples: P = D/8 + ((F_m - F_(m-1) - D/8) mod 18, as -9 .. 8),
  // the period lying within a state or two of D/8
  logic [12:0] span_m;         // X, signed
  logic [9:0]  period_m;       // D/8 of the newest frame
  logic [4:0]  offset_early;   // P - D/8 from each sample
  logic [4:0]  offset_late;
  logic        slot_later;     // frame parity for k = m+1, m, m-1
  logic        slot_at;
  logic        slot_prior;

  // The frame edge at or before m is b_L = m - phase_m, of parity odd_m;
  // it ends before k unless phase_m < m - k + 1
  always_ff @(posedge span_clk) begin
    span_m       <= span(state_m, state_hit);
    period_m     <= period_estimate;
    offset_early <= wrap_difference(state_m[4:0], fine_early);
    offset_late  <= wrap_difference(state_m[4:0], fine_late);
    slot_later   <= odd_m;
    slot_at      <= (phase_m >= 3'd1) ? odd_m : !odd_m;
    slot_prior   <= (phase_m >= 3'd2) ? odd_m : !odd_m;
  end

  // -------------------------------------------------------------------
  // Stage 3: cases, falling edge m+3.5
  // -------------------------------------------------------------------

  // k is the first sample at or after S_A, by the signs of X and of
  // A = S_B(m-1) - S_A = X - P; j is k-1 where 16 ToA_k > D. Each k takes
  // the last frame that ended before it.
  //   later:  X < 0           k = m+1, j = m     U = D + 8X
  //   at:     16X <= D        k = m,   j = m     U = 8X
  //   before: A < 0           k = m,   j = m-1   U = D + 8A
  //   prior:  A >= 0          k = m-1, j = m-1   U = 8A
  // U = (k - j) D + 8 ToA_j lies in 0 .. D-1, and
  // TS_OFFSET = round(4096 U / D).
  typedef enum logic [1:0] {LATER, AT, BEFORE, PRIOR} case_t;

  logic [11:0] divisor_later;  // D for k = m+1
  logic [11:0] divisor_at;     // D for k = m
  logic [11:0] divisor_prior;  // D for k = m-1

  assign divisor_later = divisor_slot[slot_later];
  assign divisor_at    = divisor_slot[slot_at];
  assign divisor_prior = divisor_slot[slot_prior];

  // The early sample serves hits more than three quarters of a period
  // before m (4X > 3P), the late one the rest. The signs come from carry
  // trees, the case and its
  // slot are settled here, so that the next stage starts from registers.
  logic [11:0] three_periods;  // 3P, about 3 D/8
  logic        early_used;
  logic        early_used_n;
  logic        early_fits;     // X >= P, sample m-1 at or after S_A
  logic        late_fits;
  logic        back_fits;
  logic        below_half;     // 16X <= D
  logic [12:0] back_early;     // A from each sample
  logic [12:0] back_late;
  logic        span_negative;

  // three periods from the period's top six bits: the threshold needs no
  // precision, only to lie clear of the middle and the end
  assign three_periods = {({2'b0, period_m[9:4]} + {1'b0, period_m[9:4], 1'b0}), 4'b0};

  conv_ctrl_back back_from_early (.span(span_m), .period(period_m), .offset(offset_early),
                                  .back(back_early), .fits(early_fits));
  conv_ctrl_back back_from_late  (.span(span_m), .period(period_m), .offset(offset_late),
                                  .back(back_late), .fits(late_fits));
  assign span_negative = span_m[12];

  conv_ctrl_at_least at_three (.a({2'b0, three_periods}), .b({span_m[11:0], 2'b00}),
                               .at_least(early_used_n));
  conv_ctrl_at_least at_half  (.a({6'b0, divisor_at[11:4]}), .b({1'b0, span_m}), .at_least(below_half));

  assign early_used = !early_used_n;
  assign back_fits  = early_used ? early_fits : late_fits;

  case_t       stamp_case;
  logic        stamp_slot;     // frame parity for k
  logic [12:0] back_m;         // A

  always_ff @(posedge cases_clk) begin
    back_m <= early_used ? back_early : back_late;
    if (span_negative) begin
      stamp_case <= LATER;
      stamp_slot <= slot_later;
    end else if (below_half) begin
      stamp_case <= AT;
      stamp_slot <= slot_at;
    end else if (!back_fits) begin
      stamp_case <= BEFORE;
      stamp_slot <= slot_at;
    end else begin
      stamp_case <= PRIOR;
      stamp_slot <= slot_prior;
    end
  end

  // -------------------------------------------------------------------
  // Stage 4: load a divider, falling edge m+4.5
  // -------------------------------------------------------------------

  // U lies in 0 .. D-1 in every case: D/2 .. D for later, 0 .. D/2 for
  // at and prior, and D + 8A for before, with A above D/16 - P. Two
  // dividers take stamps in turn: a division and its output span up to
  // ten cycles, stamps come five apart at the closest. Each runs six
  // radix-4 steps that end on the falling edge k+11.5.
  logic [11:0] divisor_k;
  logic [12:0] numerator_k;    // U
  logic        load_good;
  logic [1:0]  wait_cycles;    // k - (m-1)
  logic        later;

  // U in each case: the sums with D start from registers, one for each
  // slot, so that only the choice comes after them
  assign later       = stamp_case == LATER;
  assign divisor_k   = divisor_slot[stamp_slot];
  assign wait_cycles = later ? 2'd2 : (stamp_case == PRIOR) ? 2'd0 : 2'd1;

  logic [12:0] later_sum [0:1];  // 8X + D
  logic [12:0] before_sum [0:1]; // 8A + D

  for (genvar i = 0; i < 2; i++) begin : g_sum
    conv_ctrl_add add_later  (.a(span_m << 3), .b({1'b0, divisor_slot[i]}), .sum(later_sum[i]));
    conv_ctrl_add add_before (.a(back_m << 3), .b({1'b0, divisor_slot[i]}), .sum(before_sum[i]));
  end

  always_comb
    case (stamp_case)
      LATER:   numerator_k = later_sum[stamp_slot];
      AT:      numerator_k = span_m << 3;
      BEFORE:  numerator_k = before_sum[stamp_slot];
      default: numerator_k = back_m << 3;
    endcase

  logic [13:0] divisor3_0;
  logic [13:0] divisor3_1;

  assign divisor3_0 = {2'b0, divisor_slot[0]} + {1'b0, divisor_slot[0], 1'b0};
  assign divisor3_1 = {2'b0, divisor_slot[1]} + {1'b0, divisor_slot[1], 1'b0};

  // later needs -X <= D/16, prior 16 ToA_(m-1) <= D
  assign load_good = slot_valid[stamp_slot] &&
                     (!later || $signed(span_m + {5'b0, divisor_later[11:4]}) >= 0) &&
                     (stamp_case != PRIOR || $signed(back_m) <= $signed({5'b0, divisor_prior[11:4]}));

  // Divider control on the rising edge: run counts down from 6 + wait;
  // a step falls on the falling edge of each cycle with run 1..6, step
  // i = 7 - run
  logic [3:0] run [0:1];
  logic [1:0] run_en;
  logic [1:0] run_clk;
  logic       loaded_good;     // load_good as loaded, read on the rising edge
  logic       dropped;         // a stamp given up: no output, one more MISS
  logic       turn_clk;
  logic       drop_clk;
  logic       load_clk;

  conv_ctrl_fall_gate gate_load   (.clk(rclk), .pass(stamp_at[4]), .gated(load_clk));

  always_ff @(posedge load_clk)
    loaded_good <= load_good;

  for (genvar d = 0; d < 2; d++) begin : g_run
    assign run_en[d] = loading[d] || run[d] != 4'd0;
    conv_ctrl_gate gate_run (.clk(rclk), .hold(!run_en[d]), .gated(run_clk[d]));
    always_ff @(posedge run_clk[d] or negedge rst_n)
      if (!rst_n)                           run[d] <= '0;
      else if (loading[d])                  run[d] <= loaded_good ? 4'd6 + {2'b0, wait_cycles} : 4'd0;
      else                                  run[d] <= run[d] - 4'd1;
  end

  conv_ctrl_gate gate_turn (.clk(rclk), .hold(!stamp_at[4]), .gated(turn_clk));

  always_ff @(posedge turn_clk or negedge rst_n)
    if (!rst_n) turn <= 1'b0;
    else        turn <= !turn;

  conv_ctrl_gate gate_drop (.clk(rclk), .hold(!(stamp_at[4] || dropped)), .gated(drop_clk));

  always_ff @(posedge drop_clk or negedge rst_n)
    if (!rst_n) dropped <= 1'b0;
    else        dropped <= stamp_at[4] && !loaded_good;

  // -------------------------------------------------------------------
  // Dividers: round(4096 U / D), two quotient bits a step
  // -------------------------------------------------------------------

  // The numerator is U 2^12 + floor(D/2), which rounds the quotient; its
  // low twelve bits come from D itself, two a step. Each step sets the
  // partial remainder against D, 2D and 3D at once, one subtraction deep,
  // and each quotient digit lands in its own pair of registers. The
  // quotient and D of the divider that finished last are TS_OFFSET and
  // CAL.
  logic [11:0] quotient [0:1];
  logic [11:0] divisor  [0:1];

  for (genvar d = 0; d < 2; d++) begin : g_divider
    logic        load_now;
    logic        stepping;
    logic        hold_clk;
    logic        remainder_clk;
    logic [11:0] remainder;
    logic [2:0]  steps_left;   // steps to go, on the falling edge
    logic [1:0]  bits_next;    // numerator bits of the coming step
    logic [13:0] divisor3;
    logic [11:0] half;
    logic [1:0]  next_bits;
    logic [13:0] partial;
    logic [11:0] less_1d;
    logic [11:0] less_2d;
    logic [11:0] less_3d;
    logic [1:0]  digit;
    logic [11:0] remainder_next;

    assign load_now = loading[d];
    assign stepping = run[d] != 4'd0 && run[d] <= 4'd6;

    conv_ctrl_fall_gate gate_hold      (.clk(rclk), .pass(load_now),             .gated(hold_clk));
    conv_ctrl_fall_gate gate_remainder (.clk(rclk), .pass(load_now || stepping), .gated(remainder_clk));

    always_ff @(posedge hold_clk or negedge rst_n)
      if (!rst_n) begin
        divisor[d] <= '0;
        divisor3   <= '0;
      end else begin
        divisor[d] <= divisor_k;
        divisor3   <= stamp_slot ? divisor3_1 : divisor3_0;
      end

    // step i uses bits 13-2i and 12-2i of floor(D/2), i = 7 - steps_left,
    // taken a step ahead
    assign half      = {1'b0, divisor[d][11:1]};
    assign next_bits = (steps_left > 3'd1) ? half[2 * steps_left - 3 -: 2] : 2'b00;
    assign partial   = {remainder, bits_next};
    // partial >= cD from carry trees, the new remainder from twelve-bit
    // differences: it lies below D
    logic fits_1d;
    logic fits_2d;
    logic fits_3d;

    conv_ctrl_at_least at_1d (.a(partial), .b({2'b0, divisor[d]}),       .at_least(fits_1d));
    conv_ctrl_at_least at_2d (.a(partial), .b({1'b0, divisor[d], 1'b0}), .at_least(fits_2d));
    conv_ctrl_at_least at_3d (.a(partial), .b(divisor3),                 .at_least(fits_3d));

    assign less_1d = partial[11:0] - divisor[d];
    assign less_2d = partial[11:0] - {divisor[d][10:0], 1'b0};
    assign less_3d = partial[11:0] - divisor3[11:0];

    assign digit          = fits_3d ? 2'd3 : fits_2d ? 2'd2 : fits_1d ? 2'd1 : 2'd0;
    assign remainder_next = fits_3d ? less_3d : fits_2d ? less_2d : fits_1d ? less_1d : partial[11:0];

    always_ff @(posedge remainder_clk) begin
      remainder  <= load_now ? numerator_k[11:0] : remainder_next;
      steps_left <= load_now ? 3'd6 : steps_left - 3'd1;
      bits_next  <= load_now ? {1'b0, divisor_k[11]} : next_bits;
    end

    for (genvar i = 1; i <= 6; i++) begin : g_digit
      logic digit_clk;
      conv_ctrl_fall_gate gate_digit (.clk(rclk), .pass(run[d] == 4'(7 - i)), .gated(digit_clk));
      always_ff @(posedge digit_clk or negedge rst_n)
        if (!rst_n) quotient[d][13 - 2 * i -: 2] <= '0;
        else        quotient[d][13 - 2 * i -: 2] <= digit;
    end
  end

  // -------------------------------------------------------------------
  // Outputs
  // -------------------------------------------------------------------

  // TS_VALID on the rising edge after the last step, k+12
  logic which;                 // divider that finished last

  assign out_en = TS_VALID || run[0] == 4'd1 || run[1] == 4'd1;

  always_ff @(posedge out_clk or negedge rst_n)
    if (!rst_n) begin
      TS_VALID <= 1'b0;
      which    <= 1'b0;
    end else begin
      TS_VALID <= run[0] == 4'd1 || run[1] == 4'd1;
      if (run[0] == 4'd1 || run[1] == 4'd1) which <= run[1] == 4'd1;
    end

  assign TS_OFFSET = {2'b00, quotient[which]};
  assign CAL       = {4'b0000, divisor[which]};

  // One for every edge that is not stamped
  assign miss_en = edges_seen || stamp_at[1] || dropped;

  always_ff @(posedge miss_clk or negedge rst_n)
    if (!rst_n) MISS <= '0;
    else        MISS <= MISS + {6'b0, new_edges} - {7'b0, stamp_at[1]} + {7'b0, dropped};

endmodule

// =====================================================================
// Cells kept whole through synthesis, so that no optimisation moves a
// bank input or a clock past them
// =====================================================================

// Input pass gate: d AND pass, all zeros while pass is low
(* keep_hierarchy *)
module conv_ctrl_pass #(
  parameter int WIDTH = 1
) (
  input  logic [WIDTH-1:0] d,
  input  logic             pass,
  output logic [WIDTH-1:0] q
);
  assign q = d & {WIDTH{pass}};
endmodule

// a >= b over 14 bits from a tree of carry generate and propagate pairs,
// four levels deep; the levels are kept, so that mapping does not fold
// them back into a ripple carry
(* keep_hierarchy *)
module conv_ctrl_at_least (
  input  logic [13:0] a,
  input  logic [13:0] b,
  output logic        at_least
);
  (* keep *) logic [15:0] g1;
  (* keep *) logic [15:0] p1;
  (* keep *) logic [7:0]  g2;
  (* keep *) logic [7:0]  p2;
  (* keep *) logic [3:0]  g3;
  (* keep *) logic [3:0]  p3;
  (* keep *) logic [1:0]  g4;
  (* keep *) logic [1:0]  p4;

  // a + ~b + 1 carries out where a >= b; the +1 enters as bit 0
  assign g1 = {1'b0, a & ~b, 1'b1};
  assign p1 = {1'b1, a | ~b, 1'b0};

  for (genvar i = 0; i < 8; i++) begin : g_level2
    assign g2[i] = g1[2*i+1] | (p1[2*i+1] & g1[2*i]);
    assign p2[i] = p1[2*i+1] & p1[2*i];
  end
  for (genvar i = 0; i < 4; i++) begin : g_level3
    assign g3[i] = g2[2*i+1] | (p2[2*i+1] & g2[2*i]);
    assign p3[i] = p2[2*i+1] & p2[2*i];
  end
  for (genvar i = 0; i < 2; i++) begin : g_level4
    assign g4[i] = g3[2*i+1] | (p3[2*i+1] & g3[2*i]);
    assign p4[i] = p3[2*i+1] & p3[2*i];
  end

  assign at_least = g4[1] | (p4[1] & g4[0]);
endmodule

// A = X - D/8 - offset, and whether it is at least zero: the sign from a
// carry-save level and a carry tree, the value from an adder beside them
(* keep_hierarchy *)
module conv_ctrl_back (
  input  logic [12:0] span,
  input  logic [9:0]  period,
  input  logic [4:0]  offset,
  output logic [12:0] back,
  output logic        fits
);
  logic [14:0] x;
  logic [14:0] y;
  logic [14:0] z;
  logic [14:0] sum;
  logic [14:0] carry;
  logic        carry_out;

  // x - period - offset = x + ~period + ~offset + 2, fifteen bits wide
  assign x     = {{2{span[12]}}, span};
  assign y     = ~{5'b0, period};
  assign z     = ~{{10{offset[4]}}, offset};
  assign sum   = x ^ y ^ z;
  assign carry = {(x[13:0] & y[13:0]) | (x[13:0] & z[13:0]) | (y[13:0] & z[13:0]), 1'b1};
  assign back  = span - {3'b0, period} - {{8{offset[4]}}, offset};

  // the carry into bit 14 of sum + carry + 1
  conv_ctrl_carry carry_14 (.a(sum[13:0]), .b(carry[13:0]), .carry(carry_out));

  assign fits = !(sum[14] ^ carry[14] ^ carry_out);
endmodule

// Carry out of a + b + 1 over 14 bits from a tree of generate and
// propagate pairs, four levels deep; the levels are kept, so that mapping
// does not fold them back into a ripple carry
(* keep_hierarchy *)
module conv_ctrl_carry (
  input  logic [13:0] a,
  input  logic [13:0] b,
  output logic        carry
);
  (* keep *) logic [15:0] g1;
  (* keep *) logic [15:0] p1;
  (* keep *) logic [7:0]  g2;
  (* keep *) logic [7:0]  p2;
  (* keep *) logic [3:0]  g3;
  (* keep *) logic [3:0]  p3;
  (* keep *) logic [1:0]  g4;
  (* keep *) logic [1:0]  p4;

  assign g1 = {1'b0, a & b, 1'b1};
  assign p1 = {1'b1, a | b, 1'b0};

  for (genvar i = 0; i < 8; i++) begin : g_level2
    assign g2[i] = g1[2*i+1] | (p1[2*i+1] & g1[2*i]);
    assign p2[i] = p1[2*i+1] & p1[2*i];
  end
  for (genvar i = 0; i < 4; i++) begin : g_level3
    assign g3[i] = g2[2*i+1] | (p2[2*i+1] & g2[2*i]);
    assign p3[i] = p2[2*i+1] & p2[2*i];
  end
  for (genvar i = 0; i < 2; i++) begin : g_level4
    assign g4[i] = g3[2*i+1] | (p3[2*i+1] & g3[2*i]);
    assign p4[i] = p3[2*i+1] & p3[2*i];
  end

  assign carry = g4[1] | (p4[1] & g4[0]);
endmodule

// An adder kept apart, so that a choice made after it, which comes late,
// is not moved ahead of it
(* keep_hierarchy *)
module conv_ctrl_add (
  input  logic [12:0] a,
  input  logic [12:0] b,
  output logic [12:0] sum
);
  assign sum = a + b;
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

// Clock gate for rclk's falling edge, parked low: NOT clk AND pass, one
// cell from clk; pass changes only while clk is high
(* keep_hierarchy *)
module conv_ctrl_fall_gate (
  input  logic clk,
  input  logic pass,
  output logic gated
);
  assign gated = ~clk & pass;
endmodule

// Clock gate for rclk's falling edge, parked high: NOT clk OR hold, one
// cell from clk; hold changes only while clk is low
(* keep_hierarchy *)
module conv_ctrl_fall_hold_gate (
  input  logic clk,
  input  logic hold,
  output logic gated
);
  assign gated = ~clk | hold;
endmodule

// Clock gate for rclk's falling edge with an enable from outside rclk's
// domain: a latch reads it while clk is high
(* keep_hierarchy *)
module conv_ctrl_latch_gate (
  input  logic clk,
  input  logic pass,
  output logic gated
);
  logic held;
  always_latch
    if (clk) held = pass;
  assign gated = ~clk & held;
endmodule

// Bank B's open request: the falling-edge parity against its rising-edge
// copy; before the logic is released, high from the first rising edge
// after lrst_n (first, cleared by lrst_n at once). The parity of the falling
// edge selects last, in a multiplexer kept apart, between two levels that
// settle while rclk is high, so that one cell follows its register toward
// the core.
(* keep_hierarchy *)
module conv_ctrl_open (
  input  logic first,
  input  logic rst_n,
  input  logic fall,
  input  logic rise,
  output logic open
);
  logic open_if_high;
  logic open_if_low;
  assign open_if_high = first & (~rst_n | ~rise);
  assign open_if_low  = first & (~rst_n | rise);
  conv_ctrl_select select (.pick(fall), .high(open_if_high), .low(open_if_low), .out(open));
endmodule

(* keep_hierarchy *)
module conv_ctrl_select (
  input  logic pick,
  input  logic high,
  input  logic low,
  output logic out
);
  assign out = pick ? high : low;
endmodule
