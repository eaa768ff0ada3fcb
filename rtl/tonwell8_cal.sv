// tonwell8 sense-delay calibration

module tonwell8_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        recal,
  input  logic [15:0] q,
  output logic        cal_sel,
  output logic        cal_we,
  output logic        cal_re,
  output logic        cal_pat,
  output logic [3:0]  code,
  output logic        ready,
  output logic        fail,
  output logic        recal_seen
);

  localparam logic [15:0] CHECKERBOARD = 16'hAAAA;

  typedef enum logic [2:0] {
    IDLE,
    WRITE,
    READ_FIRST,
    READ_SECOND,
    SETTLE,
    DONE
  } state_t;

  state_t     state;
  logic [1:0] reset_sync;
  logic       first_ok;
  logic       last_code;
  logic       match;
  logic       recal_rise;

  // synchronise reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign match = (q == CHECKERBOARD);

  // detect the rise of recal
  // A recal held high restarts the calibration once, at its first edge. recal_seen is a port,
  // because the macro gates this logic's clock while ready is high: the gate stays open until
  // the logic has seen recal fall, so the next rise is seen as one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) recal_seen <= 1'b0;
    else        recal_seen <= recal;
  end

  assign recal_rise = recal && !recal_seen;

  // Each code takes three cycles. A read driven after edge k is sampled two
  // edges later, so the first read's data arrive on leaving READ_SECOND and
  // the second read's on leaving SETTLE, where the code is judged.
  // The code steps on leaving READ_SECOND, once the macro has taken the
  // second read, so it reaches the macro's code flops at the edge after,
  // which takes no read, and the delay line has decoded it a whole cycle
  // before the next read. The stepped code is also the guard step that a
  // pass holds. last_code marks a trial at code 15, which has no step.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      cal_sel   <= 1'b0;
      cal_we    <= 1'b0;
      cal_re    <= 1'b0;
      cal_pat   <= 1'b0;
      code      <= 4'd0;
      ready     <= 1'b0;
      fail      <= 1'b0;
      first_ok  <= 1'b0;
      last_code <= 1'b0;
    end else if ((state == IDLE && reset_sync[1]) || (recal_rise && state != IDLE)) begin
      // start or restart with the replica write
      state     <= WRITE;
      cal_sel   <= 1'b1;
      cal_we    <= 1'b1;
      cal_re    <= 1'b0;
      cal_pat   <= 1'b1;
      code      <= 4'd0;
      ready     <= 1'b0;
      fail      <= 1'b0;
      first_ok  <= 1'b0;
      last_code <= 1'b0;
    end else begin
      case (state)
        WRITE: begin
          state   <= READ_FIRST;
          cal_we  <= 1'b0;
          cal_pat <= 1'b0;
          cal_re  <= 1'b1;
        end

        READ_FIRST: begin
          state <= READ_SECOND;
        end

        READ_SECOND: begin
          state    <= SETTLE;
          cal_re   <= 1'b0;
          first_ok <= match;
          if (code == 4'd15) last_code <= 1'b1;
          else               code      <= code + 4'd1;
        end

        SETTLE: begin
          if (last_code) begin
            // code 15 has been tried: a pass there leaves no guard step, a miss no code
            state   <= DONE;
            cal_sel <= 1'b0;
            ready   <= 1'b1;
            fail    <= 1'b1;
          end else if (first_ok && match) begin
            // hold the stepped code, one guard step past the first pass
            state   <= DONE;
            cal_sel <= 1'b0;
            ready   <= 1'b1;
          end else begin
            state  <= READ_FIRST;
            cal_re <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
