// Band search: picks the band whose count over a reference window is nearest a target.
module band_search #(
    parameter int WIDTH = 16              // count and target
) (
    input  logic             ref_clk,     // 40 MHz
    input  logic             rst_n,       // asynchronous assert
    input  logic             start,       // rising edge, synchronous to ref_clk
    input  logic             vco_clk,     // OUT of the VCO
    input  logic [9:0]       window_cycles,  // W, reference cycles a window; 0 reads 1024
    input  logic [7:0]       settle_cycles,  // reference cycles from a band change to its window
    input  logic [WIDTH-1:0] target,      // f*W/(16*f_ref) of the wanted frequency
    output logic             b1,
    output logic             b0,
    output logic             hold,        // hold VCTRL at mid-range
    output logic             done,
    output logic [WIDTH-1:0] count        // last window's count
);
  typedef enum logic [1:0] {IDLE, SETTLE, OPEN, CLOSE} state_t;

  // A stopped VCO never answers a window: after this many cycles its count reads zero. It
  // covers three prescaled periods of a VCO at 30 MHz, far below any band at mid control.
  localparam logic [9:0] CLOSE_LIMIT = 10'd63;

  // RESETS AND PRESCALED DOMAIN
  logic ref_rst_n, pclk, pclk_rst_n;
  logic window, active, ack;
  logic [WIDTH-1:0] pcount;

  band_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  band_prescaler prescaler (.vco_clk(vco_clk), .rst_n(rst_n), .pclk(pclk));
  band_reset_sync pclk_reset (.clk(pclk), .rst_n(rst_n), .rst_sync_n(pclk_rst_n));
  band_counter #(.WIDTH(WIDTH)) counter (
      .pclk(pclk), .rst_n(pclk_rst_n), .window(window), .active(active), .count(pcount));
  band_sync done_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(active), .q(ack));

  // SEARCH STATE
  state_t           state;
  logic [1:0]       code;
  logic [1:0]       step;       // 0: B1, 1: B0, 2: band 0 against band 1
  logic [9:0]       timer;
  logic             seen;       // the counter has seen this window
  logic             start_d;
  logic [WIDTH-1:0] count_mid;  // band 2, the first window
  logic [WIDTH-1:0] count_prev; // the second window

  // DECISION
  // A plain two-step search ends on the slowest band that still counts above the target; the
  // nearest band may be the next slower one. Both neighbours of the crossing are already measured
  // except when bands 2 and 1 both count at or below the target, where one more window measures
  // band 0. A search thus costs two windows, or three for a target above band 1's count.
  logic [WIDTH-1:0] measured;
  logic             finish;
  logic [1:0]       next_code;
  logic             timed_out;

  // Of two neighbouring bands the faster is nearer when its count and the slower's add up to
  // less than twice the target; a tie goes to the slower.
  function automatic logic faster_nearer(input logic [WIDTH-1:0] fast, slow, goal);
    return ({1'b0, fast} + {1'b0, slow}) < {goal, 1'b0};
  endfunction

  assign timed_out = (timer == CLOSE_LIMIT);
  assign measured  = (seen && !ack) ? pcount : '0;

  always_comb begin
    finish    = 1'b0;
    next_code = code;
    case (step)
      2'd0: next_code = {measured > target, 1'b1};
      2'd1:
        if (code == 2'd3) begin
          finish = 1'b1;
          if (measured > target) next_code = 2'd3;
          else next_code = faster_nearer(count_mid, measured, target) ? 2'd2 : 2'd3;
        end else if (measured > target) begin
          finish    = 1'b1;
          next_code = faster_nearer(measured, count_mid, target) ? 2'd1 : 2'd2;
        end else begin
          next_code = 2'd0;
        end
      default: begin
        finish    = 1'b1;
        next_code = faster_nearer(measured, count_prev, target) ? 2'd0 : 2'd1;
      end
    endcase
  end

  // REFERENCE DOMAIN
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state      <= IDLE;
      code       <= 2'd0;
      step       <= 2'd0;
      timer      <= '0;
      seen       <= 1'b0;
      start_d    <= 1'b0;
      window     <= 1'b0;
      hold       <= 1'b0;
      done       <= 1'b0;
      count      <= '0;
      count_mid  <= '0;
      count_prev <= '0;
    end else begin
      start_d <= start;
      case (state)
        IDLE:
          if (start && !start_d) begin
            state <= SETTLE;
            code  <= 2'd2;
            step  <= 2'd0;
            timer <= '0;
            hold  <= 1'b1;
            done  <= 1'b0;
          end

        SETTLE:
          if (timer == {2'b00, settle_cycles}) begin
            state  <= OPEN;
            timer  <= '0;
            seen   <= 1'b0;
            window <= 1'b1;
          end else begin
            timer <= timer + 1'b1;
          end

        OPEN: begin
          seen <= seen | ack;
          if (timer == window_cycles - 1'b1) begin
            state  <= CLOSE;
            timer  <= '0;
            window <= 1'b0;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        CLOSE: begin
          seen <= seen | ack;
          timer <= timer + 1'b1;
          if ((seen && !ack) || timed_out) begin
            count <= measured;
            timer <= '0;
            code  <= next_code;
            step  <= step + 1'b1;
            if (step == 2'd0) count_mid <= measured;
            if (step == 2'd1) count_prev <= measured;
            if (finish) begin
              state <= IDLE;
              hold  <= 1'b0;
              done  <= 1'b1;
            end else begin
              state <= SETTLE;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

  assign b1 = code[1];
  assign b0 = code[0];
endmodule
