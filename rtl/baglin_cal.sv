// BAGLIN calibration controller
`timescale 1ns/1ps

module baglin_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       pre,
  output logic       step,
  output logic       half,
  output logic       phase,
  output logic       chop,
  output logic       strobe,
  output logic       pd,
  output logic       done
);

  localparam logic [4:0] MID = 5'd16;
  localparam logic [3:0] START_LAST = 4'd11;
  localparam logic [3:0] SLOT_A = 4'd6;
  localparam logic [3:0] SLOT_B = 4'd7;

  typedef enum logic [1:0] {RST, START, BIT, HOLD} state_t;

  // reset synchroniser
  logic [1:0] sync;
  logic       rst_s;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign rst_s = sync[1];

  // next state
  state_t     st, n_st;
  logic [3:0] cnt, n_cnt;
  logic [2:0] k, n_k;

  always_comb begin
    n_st  = st;
    n_cnt = cnt + 4'd1;
    n_k   = k;
    case (st)
      RST: begin
        n_st  = START;
        n_cnt = 4'd0;
      end
      START:
        if (cnt == START_LAST) begin
          n_st  = BIT;
          n_cnt = 4'd0;
          n_k   = 3'd4;
        end
      BIT:
        if (cnt == SLOT_A && k == 3'd0) begin
          n_st = HOLD;
        end else if (cnt == SLOT_B) begin
          n_cnt = 4'd0;
          n_k   = k - 3'd1;
        end
      default:
        n_cnt = cnt;
    endcase
  end

  // slot decode: pre step half phase chop strobe
  logic [5:0] slot;

  always_comb
    case (n_cnt)
      4'd0, 4'd2: slot = 6'b011100;  // S1, S3  -d/2
      4'd1:       slot = 6'b010000;  // S2  +d
      4'd3, 4'd5: slot = 6'b011010;  // S4, S6  +d/2
      4'd4:       slot = 6'b010110;  // S5  -d
      4'd6:       slot = 6'b100011;  // A  strobe
      default:    slot = 6'b100000;  // B  pre
    endcase

  // registered outputs
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      st   <= RST;
      cnt  <= 4'd0;
      k    <= 3'd4;
      {pre, step, half, phase, chop, strobe} <= 6'b100000;
      pd   <= 1'b1;
      done <= 1'b0;
    end else begin
      st   <= n_st;
      cnt  <= n_cnt;
      k    <= n_k;
      case (n_st)
        START: begin
          {pre, step, half, phase, chop, strobe} <= 6'b100000;
          pd   <= 1'b0;
          done <= 1'b0;
        end
        BIT: begin
          {pre, step, half, phase, chop, strobe} <= slot;
          pd   <= 1'b0;
          done <= 1'b0;
        end
        HOLD: begin
          {pre, step, half, phase, chop, strobe} <= 6'b100000;
          pd   <= 1'b1;
          done <= 1'b1;
        end
        default: begin
          {pre, step, half, phase, chop, strobe} <= 6'b100000;
          pd   <= 1'b1;
          done <= 1'b0;
        end
      endcase
    end

  // Decide on the falling edge half way through A, not at the next rising edge: the comparator
  // has decided by then, and the next trial code gets 75 ns instead of 50 to settle on the
  // replicas' gates before pre ends.
  always_ff @(negedge clk or negedge rst_s)
    if (!rst_s) begin
      code <= MID;
    end else if (st == BIT && cnt == SLOT_A) begin
      // keep bit k on cmp = 0, then try the next bit
      code[k] <= ~cmp;
      if (k != 3'd0) code[k - 3'd1] <= 1'b1;
    end else if (st != BIT && st != HOLD) begin
      code <= MID;
    end

endmodule
