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
  // edge k: 8 cycles of scan, 5 of calibration, 6 of division, 1 to output.

  // The jp window is the nine states [F0, F0+8] centred between the
  // jp change (1+lambda) and the jl change (10+lambda); F0 = floor(lambda+6).
  // Code bit F0-1 is high in exactly those nine states.
  localparam int WINDOW_BIT = (LAMBDA + 24) / 4 - 1;

  if (LAMBDA < 6 || LAMBDA > 14) begin : g_lambda_range
    $error("LAMBDA out of range (1.5 to 3.5 states)");
  end

  // -------------------------------------------------------------------
  // Sample decoding
  // -------------------------------------------------------------------

  // A sample is kept as {C Gray, C'[0], J, voted code} (21 bits): only the
  // shallow part is done on the falling edge that stores bank B, the rest
  // (state from the code, binary count, C' against C) when it is read.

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

  function automatic logic [20:0] sample_word(
    input logic [8:0] q,
    input logic [7:0] j,                 // {jl, jp}
    input logic [8:0] held               // {C Gray, C'[0]}
  );
    logic [8:0] m;
    logic [2:0] cycle;
    m = vote(q);
    // jl lags by one cycle in the first half of the code
    if (m[WINDOW_BIT])
      cycle = johnson_index(j[3:0]);
    else
      cycle = johnson_index(j[7:4]) + {2'b0, ~m[8]};
    sample_word = {held, cycle, m};
  endfunction

  function automatic logic [4:0] fine_state(input logic [8:0] m);
    logic [3:0] ones;
    ones = '0;
    for (int i = 0; i < 9; i++)
      ones = ones + {3'b0, m[i]};
    if (m[0])
      fine_state = {1'b0, ones};
    else if (ones == 4'd0)
      fine_state = 5'd0;
    else
      fine_state = 5'd18 - {1'b0, ones};
  endfunction

  function automatic logic [7:0] gray_to_binary(input logic [7:0] g);
    for (int i = 0; i < 8; i++)
      gray_to_binary[i] = ^(g >> i);
  endfunction

  // State count {N, F}: N = 8n + J (11 bits), F (5 bits). n is C away from
  // C's own change (J 6, 7, 0, 1) and C' elsewhere; C' = C - (C[0] ^ C'[0])
  // wherever the two differ by one at most.
  function automatic logic [15:0] state_count(input logic [20:0] word);
    logic [7:0] c_rise;
    logic [2:0] cycle;
    logic       back;
    c_rise = gray_to_binary(word[20:13]);
    cycle  = word[11:9];
    case (cycle[2:1])
      2'b00:   back = 1'b0;
      2'b11:   back = 1'b1;
      default: back = c_rise[0] ^ word[12];
    endcase
    state_count = {c_rise - {7'b0, back}, cycle, fine_state(word[8:0])};
  endfunction

  // 18 * (signed dN mod 2^11) + dF
  function automatic logic [15:0] span(input logic [10:0] cycles, input logic [5:0] states);
    logic [15:0] wide;
    wide = {{5{cycles[10]}}, cycles};
    span = (wide << 4) + (wide << 1) + {{10{states[5]}}, states};
  endfunction

  // -------------------------------------------------------------------
  // Reset release after two clean rclk edges
  // -------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge rclk or negedge lrst_n)
    if (!lrst_n) reset_sync <= 2'b00;
    else         reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // Gated rclk: rclk OR not enable. Every enable comes from registers
  // through a few gates, so it settles while rclk is high; a disabled
  // register sees no edge and nothing glitches.
  logic scan_clk;              // scan state, S_A and S_B(k)
  logic read_clk;              // history entry read
  logic decode_clk;            // entry decoded
  logic diff_clk;              // entry against S_A or S_B(k)
  logic span_clk;              // spans either side of the hit
  logic toa_clk;               // time of arrival
  logic cal_clk;               // calibration steps
  logic divisor_clk;           // D
  logic divide_clk;            // divider
  logic out_clk;               // outputs
  logic arm_clk;               // arming state
  logic edge_clk;              // edge accounting

  // -------------------------------------------------------------------
  // Coarse counter (div domain)
  // -------------------------------------------------------------------

  // C in Gray code, so a capture mid-change reads C or C+1. count_odd is
  // C's binary low bit; the copy on the falling edge keeps only that bit,
  // and misses what C missed.
  logic [7:0] count_gray;
  logic       count_odd;
  logic       copy_low;

  // an even count flips bit 0, an odd one the bit above its lowest one
  function automatic logic [7:0] gray_step(input logic [7:0] g, input logic odd);
    logic seen;
    gray_step = '0;
    seen      = 1'b0;
    if (!odd)
      gray_step[0] = 1'b1;
    else begin
      for (int i = 0; i < 7; i++) begin
        if (g[i] && !seen) gray_step[i+1] = 1'b1;
        seen = seen | g[i];
      end
      if (!seen) gray_step[7] = 1'b1;
    end
  endfunction

  always_ff @(posedge div or negedge lrst_n)
    if (!lrst_n) begin
      count_gray <= '0;
      count_odd  <= 1'b0;
    end else begin
      count_gray <= count_gray ^ gray_step(count_gray, count_odd);
      count_odd  <= ~count_odd;
    end

  always_ff @(negedge div or negedge lrst_n)
    if (!lrst_n) copy_low <= 1'b0;
    else         copy_low <= count_odd;

  // -------------------------------------------------------------------
  // Counter capture on each bank's closing edge
  // -------------------------------------------------------------------

  logic [8:0] held_a;
  logic [8:0] held_b;

  always_ff @(negedge ga or negedge lrst_n)
    if (!lrst_n) held_a <= '0;
    else         held_a <= {count_gray, copy_low};

  always_ff @(negedge gb or negedge lrst_n)
    if (!lrst_n) held_b <= '0;
    else         held_b <= {count_gray, copy_low};

  // Open banks toggle at ring speed: pass them only once closed
  logic [20:0] word_a;
  logic [20:0] word_b;

  assign word_a = sample_word(qa & {9{~ga}}, ja & {8{~ga}}, held_a);
  assign word_b = sample_word(qb & {9{~gb}}, jb & {8{~gb}}, held_b);

  // -------------------------------------------------------------------
  // Bank B history, written on the falling edge of rclk
  // -------------------------------------------------------------------

  // One slot a cycle: write_slot steps on the rising edge and its decode
  // opens that slot's clock and data for the falling edge that follows.
  // The decode settles while rclk is high, where the gates ignore it.
  logic [2:0]        write_slot;   // slot written on the coming falling edge
  logic [7:0]        slot_select;
  logic [7:0][20:0]  history;

  always_ff @(posedge rclk or negedge rst_n)
    if (!rst_n) write_slot <= '0;
    else        write_slot <= write_slot + 3'd1;

  assign slot_select = 8'b1 << write_slot;

  for (genvar i = 0; i < 8; i++) begin : g_slot
    logic        slot_clk;
    logic [20:0] slot;
    assign slot_clk = rclk | ~slot_select[i];
    always_ff @(negedge slot_clk)
      slot <= word_b & {21{slot_select[i]}};
    assign history[i] = slot;
  end

  // openb: high from the falling edge of rclk to the next rising edge
  logic open_set;
  logic open_clear;

  always_ff @(negedge rclk or negedge lrst_n)
    if (!lrst_n) open_set <= 1'b0;
    else         open_set <= ~open_set;

  always_ff @(posedge rclk or negedge lrst_n)
    if (!lrst_n) open_clear <= 1'b0;
    else         open_clear <= open_set;

  assign openb = open_set ^ open_clear;

  // -------------------------------------------------------------------
  // Hit edges: Gray count in the hitc domain, synchronised into rclk
  // -------------------------------------------------------------------

  logic [3:0] hit_count;
  logic [3:0] hit_gray;
  logic [3:0] hit_next;

  assign hit_next = hit_count + 4'd1;

  always_ff @(posedge hitc or negedge lrst_n)
    if (!lrst_n) begin
      hit_count <= '0;
      hit_gray  <= '0;
    end else begin
      hit_count <= hit_next;
      hit_gray  <= hit_next ^ (hit_next >> 1);
    end

  logic [3:0] gray_meta;
  logic [3:0] gray_sync;
  logic [3:0] seen_gray;       // count already accounted, in Gray
  logic       edges_seen;      // new edges this cycle
  logic [3:0] new_edges;

  always_ff @(posedge rclk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= hit_gray;
      gray_sync <= gray_meta;
    end

  assign edges_seen = gray_sync != seen_gray;
  assign new_edges  = {gray_sync[3], ^gray_sync[3:2], ^gray_sync[3:1], ^gray_sync} -
                      {seen_gray[3], ^seen_gray[3:2], ^seen_gray[3:1], ^seen_gray};

  always_ff @(posedge edge_clk or negedge rst_n)
    if (!rst_n) seen_gray <= '0;
    else        seen_gray <= gray_sync;

  // Level of HIT; reads high until two samples are in
  logic [1:0] level_sync;
  logic       hit_high;

  always_ff @(posedge rclk or negedge lrst_n)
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

  arm_state_t arm_state;
  logic [1:0] blank_count;
  logic       stamp;           // first edge while armed
  logic       rearm;           // calibration sample read, or the stamp dropped
  logic       open_now;
  logic [2:0] cal_step;
  logic       dropped;         // a stamp given up: no output, one more MISS

  assign stamp    = (arm_state == ARMED) && edges_seen;
  assign rearm    = (cal_step == 3'd1) || dropped;
  assign open_now = !hit_high &&
                    ((arm_state == WAKE) || (arm_state == WAIT_LOW) || (arm_state == BUSY && rearm));

  always_ff @(posedge arm_clk or negedge rst_n)
    if (!rst_n) begin
      arm_state   <= WAKE;
      blank_count <= '0;
      opena       <= 1'b0;
      READY       <= 1'b0;
    end else begin
      READY <= 1'b1;
      opena <= open_now;
      if (open_now) begin
        arm_state   <= BLANK;
        blank_count <= '0;
      end else begin
        case (arm_state)
          WAKE:     arm_state <= WAIT_LOW;
          BLANK:
            if (edges_seen)
              arm_state <= WAIT_LOW;
            else if (blank_count == 2'd2)
              arm_state <= ARMED;
            else
              blank_count <= blank_count + 2'd1;
          ARMED:    if (stamp) arm_state <= BUSY;
          BUSY:     if (rearm) arm_state <= WAIT_LOW;
          default:  ;
        endcase
      end
    end

  // -------------------------------------------------------------------
  // Search for sample k, one history entry a cycle
  // -------------------------------------------------------------------

  // The scan starts five samples back, so k-1 is inside it at any
  // synchroniser latency, and steps one sample a cycle through read,
  // decode and test, so k is found exactly eight cycles after edge k.
  logic        scanning;
  logic [2:0]  scan_step;
  logic [2:0]  read_ptr;
  logic [20:0] entry_word;     // history entry read
  logic [15:0] entry;          // the one read before, decoded, under test
  logic [15:0] base;           // S_A during the scan, S_B(k) after it
  logic [10:0] cycles_diff;    // entry - base, cycles mod 2^11
  logic [5:0]  states_diff;    // entry - base, fine states
  logic        at_or_after;    // entry - base >= 0
  logic [10:0] near_cycles;    // difference of the last entry tested
  logic [5:0]  near_states;
  logic [10:0] far_cycles;     // and of the one before it
  logic [5:0]  far_states;
  logic        found;
  logic        scan_fail;

  assign cycles_diff = entry[15:5] - base[15:5];
  assign states_diff = {1'b0, entry[4:0]} - {1'b0, base[4:0]};
  assign at_or_after = (cycles_diff == 11'd0) ? !states_diff[5] : !cycles_diff[10];
  assign found       = scanning && (scan_step >= 3'd3) && at_or_after;
  assign scan_fail   = scanning && (((scan_step == 3'd2) && at_or_after) ||
                                    ((scan_step == 3'd7) && !at_or_after));

  always_ff @(posedge scan_clk or negedge rst_n)
    if (!rst_n) begin
      scanning  <= 1'b0;
      scan_step <= '0;
      read_ptr  <= '0;
    end else if (stamp) begin
      scanning  <= 1'b1;
      scan_step <= '0;
      read_ptr  <= write_slot - 3'd4;  // sample d-5; write_slot holds d-1
    end else if (scanning) begin
      if (found || scan_fail) begin
        scanning <= 1'b0;
        read_ptr <= read_ptr - 3'd2;   // slot of k, rewritten by k+8
      end else begin
        scan_step <= scan_step + 3'd1;
        read_ptr  <= read_ptr + 3'd1;
      end
    end

  always_ff @(posedge read_clk)
    entry_word <= history[read_ptr];

  always_ff @(posedge decode_clk)
    entry <= state_count(entry_word);

  always_ff @(posedge diff_clk) begin
    near_cycles <= cycles_diff;
    near_states <= states_diff;
    far_cycles  <= near_cycles;
    far_states  <= near_states;
  end

  always_ff @(posedge scan_clk)
    if (stamp)
      base <= state_count(word_a);
    else if (found)
      base <= entry;

  // -------------------------------------------------------------------
  // Calibration: time of arrival, then D = S_B(k+8) - S_B(k)
  // -------------------------------------------------------------------

  logic [15:0] after_k;        // S_B(k) - S_A
  logic [15:0] before_k;       // S_A - S_B(k-1)
  logic        nearer_k;
  logic [9:0]  toa;            // to the nearer of samples k-1 and k
  logic        from_prior;     // stamp taken from sample k-1
  logic        cal_bad;        // D out of range
  logic [11:0] divisor;        // D below 4096, so LSB above 7.8 ps
  logic [15:0] cal_span;

  assign nearer_k = after_k <= before_k;
  assign cal_span = span(near_cycles, near_states);

  // step 1: both spans; 2: time of arrival (sample k+8 read); 3: k+8
  // against k; 4: D; 5: start of the division
  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) begin
      cal_step <= '0;
      dropped  <= 1'b0;
    end else begin
      dropped <= scan_fail ||
                 (cal_step == 3'd2 && (nearer_k ? after_k > 16'd1023 : before_k > 16'd1023)) ||
                 (cal_step == 3'd5 && (cal_bad || {toa, 3'b000} >= {1'b0, divisor}));
      if (found)
        cal_step <= 3'd1;
      else if (cal_step == 3'd2 && (nearer_k ? after_k > 16'd1023 : before_k > 16'd1023))
        cal_step <= 3'd0;
      else if (cal_step == 3'd5)
        cal_step <= 3'd0;
      else if (cal_step != 3'd0)
        cal_step <= cal_step + 3'd1;
    end

  always_ff @(posedge span_clk) begin
    after_k  <= span(near_cycles, near_states);
    before_k <= -span(far_cycles, far_states);
  end

  always_ff @(posedge toa_clk) begin
    from_prior <= !nearer_k;
    toa        <= nearer_k ? after_k[9:0] : before_k[9:0];
  end

  // -------------------------------------------------------------------
  // Division: round(32768 * toa / D), two quotient bits a cycle
  // -------------------------------------------------------------------

  // toa is at most half a period and D is eight periods, so the quotient
  // stays near 2048 or below: twelve bits, six steps. Each step sets the
  // partial remainder against D, 2D and 3D at once, one subtraction deep.
  logic        dividing;
  logic [2:0]  div_step;
  logic [13:0] divisor3;       // 3D
  logic [11:0] remainder;
  logic [11:0] quotient;       // low numerator bits, then the quotient
  logic [13:0] partial;        // 4 * remainder + the next two numerator bits
  logic [14:0] less_1d;        // partial - D, sign in bit 14
  logic [14:0] less_2d;
  logic [14:0] less_3d;
  logic [1:0]  digit;
  logic [11:0] rem_next;
  logic        finish;

  assign partial = {remainder, quotient[11:10]};
  assign less_1d = {1'b0, partial} - {3'b0, divisor};
  assign less_2d = {1'b0, partial} - {2'b0, divisor, 1'b0};
  assign less_3d = {1'b0, partial} - {1'b0, divisor3};

  assign digit    = !less_3d[14] ? 2'd3 : !less_2d[14] ? 2'd2 : !less_1d[14] ? 2'd1 : 2'd0;
  assign rem_next = !less_3d[14] ? less_3d[11:0] : !less_2d[14] ? less_2d[11:0] :
                    !less_1d[14] ? less_1d[11:0] : partial[11:0];

  assign finish = dividing && (div_step == 3'd6);

  always_ff @(posedge divide_clk or negedge rst_n)
    if (!rst_n) begin
      dividing <= 1'b0;
      div_step <= '0;
    end else if (cal_step == 3'd5) begin
      dividing <= !(cal_bad || {toa, 3'b000} >= {1'b0, divisor});
      div_step <= '0;
    end else if (dividing) begin
      div_step <= div_step + 3'd1;
      if (finish) dividing <= 1'b0;
    end

  // numerator = toa * 2^15 + floor(D / 2), which rounds the quotient
  always_ff @(posedge divisor_clk) begin
    divisor <= cal_span[11:0];
    cal_bad <= cal_span[15] || (cal_span == 16'd0) || (cal_span[14:12] != 3'b000);
  end

  always_ff @(posedge divide_clk) begin
    if (cal_step == 3'd5) begin
      divisor3  <= {2'b0, divisor} + {1'b0, divisor, 1'b0};
      remainder <= {toa[8:0], 3'b000};   // below D, so toa below 512 here
      quotient  <= {1'b0, divisor[11:1]};
    end else if (dividing && !finish) begin
      remainder <= rem_next;
      quotient  <= {quotient[9:0], digit};
    end
  end

  // -------------------------------------------------------------------
  // Outputs
  // -------------------------------------------------------------------

  always_ff @(posedge out_clk or negedge rst_n)
    if (!rst_n) begin
      TS_VALID  <= 1'b0;
      TS_OFFSET <= '0;
      CAL       <= '0;
    end else begin
      TS_VALID <= finish;
      if (finish) begin
        TS_OFFSET <= from_prior ? 14'd4096 - {2'b00, quotient} : {2'b00, quotient};
        CAL       <= {4'b0000, divisor};
      end
    end

  // One for every edge that is not stamped
  always_ff @(posedge edge_clk or negedge rst_n)
    if (!rst_n) MISS <= '0;
    else        MISS <= MISS + {4'b0, new_edges} - {7'b0, stamp} + {7'b0, dropped};

  // -------------------------------------------------------------------
  // Clock gates
  // -------------------------------------------------------------------

  assign scan_clk    = rclk | ~(stamp || scanning);
  assign read_clk    = rclk | ~(scanning || cal_step == 3'd1);
  assign decode_clk  = rclk | ~(scanning || cal_step == 3'd2);
  assign diff_clk    = rclk | ~(scanning || cal_step == 3'd3);
  assign span_clk    = rclk | ~(cal_step == 3'd1);
  assign toa_clk     = rclk | ~(cal_step == 3'd2);
  assign cal_clk     = rclk | ~(scanning || cal_step != 3'd0 || dropped);
  assign divisor_clk = rclk | ~(cal_step == 3'd4);
  assign divide_clk  = rclk | ~(cal_step == 3'd5 || dividing);
  assign out_clk     = rclk | ~(finish || TS_VALID);
  assign arm_clk     = rclk | ~((arm_state != ARMED) || stamp || opena || !READY);
  assign edge_clk    = rclk | ~(edges_seen || dropped);

endmodule
