// Power-up trim search for the Umabias bias macro. After reset is released and synchronised, the
// replica settles at the reset code, each trim bit from the MSB down is tried and judged by one
// strobe, and the found code c is then checked with a one-code guard band (c - 1 must read too
// low and c + 2 too high) before hold engages the legs' isolation, the replica switches off and
// done rises. A power-down clears the search but keeps a finished code and cal_fail, so its wake
// only counts out the analog wake time before hold and done rise again.
module umabias_sar #(
  parameter logic [5:0] RESET_CODE = 6'd42
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp_out,
  input  logic       pd,
  output logic [5:0] trim,
  output logic       rep_en,
  output logic       cmp_clk,
  output logic       done,
  output logic       cal_fail,
  output logic       hold
);

  typedef enum logic [2:0] {
    SETTLE,
    SEARCH,
    CHECK,
    FINAL,
    RECOVER,
    FINISHED
  } state_t;

  // Edges after the release: 2 synchroniser, 3 at the reset code, 22 for six bits, 7 for the
  // last decision and the check, 2 for the final code, 1 replica off, 2 to done: 39. A wake
  // waits 17 edges instead of 3, so done rises on the 21st edge, at least 5 us after the release.
  localparam int SETTLE_CYCLES  = 3;
  localparam int WAKE_CYCLES    = 17;
  localparam int FINAL_CYCLES   = 2;
  localparam int RECOVER_CYCLES = 2;
  localparam logic [5:0] TOP    = 6'd63;
  localparam logic [5:0] MSB    = 6'b100000;

  logic       clear_n;
  logic [1:0] reset_sync;
  logic       rst_sync_n;
  state_t     state;
  logic [4:0] timer;
  logic [1:0] phase;
  logic [5:0] mask;
  logic [5:0] found;
  logic       high_side;
  logic       low_ok;
  logic       retried;
  logic       woken;

  // kept through a power-down
  logic       calibrated;
  logic       fault;

  logic       big_step;
  logic       last_bit;
  logic       strobe;
  logic       sample;
  logic       settled;
  logic [5:0] kept;
  logic [5:0] low_code;
  logic [5:0] high_code;
  logic       passed;
  logic       unreachable;
  logic       retry;
  logic       verdict;
  logic       finish;
  logic [5:0] next_trim;

  // reset synchroniser, cleared by reset and by power-down
  assign clear_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) reset_sync <= 2'b00;
    else          reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // Set when a power-down is released and cleared only by reset, so every release after a
  // power-down waits out the wake, whether or not a code is kept, and no strobe judges a replica
  // that is still rising. It moves while pd still holds the synchroniser clear, at least two
  // clock edges before the search reads it.
  always_ff @(negedge pd or negedge rst_n) begin
    if (!rst_n) woken <= 1'b0;
    else        woken <= 1'b1;
  end

  // strobe timing
  // Steps of the MSB to bit 2 settle for three cycles before their strobe, and the steps of one
  // to three codes that follow (bits 1 and 0, c - 1, c + 2, c) for two.
  assign big_step = |mask[5:2];
  assign last_bit = mask[0];
  always_comb begin
    strobe = 1'b0;
    sample = 1'b0;
    if (state == SEARCH) begin
      strobe = phase == (big_step ? 2'd2 : 2'd1);
      sample = phase == (big_step ? 2'd3 : 2'd2);
    end else if (state == CHECK) begin
      strobe = phase == 2'd1;
      sample = phase == 2'd2;
    end
  end

  assign settled = state == SETTLE && timer == 5'(woken ? WAKE_CYCLES : SETTLE_CYCLES);

  // The comparator's SR latch has held its decision since early in the strobe cycle, so cmp_out
  // is sampled directly at the edge that ends it.
  assign kept = cmp_out ? trim : (trim & ~mask);

  // final check
  // At the ends the check codes are clamped into the range. Code 0 is then judged on its own and
  // must read too low, and at 62 and 63 the upper check falls on code 63 itself.
  assign low_code  = kept == 6'd0 ? 6'd0 : kept - 6'd1;
  assign high_code = found >= TOP - 6'd1 ? TOP : found + 6'd2;

  // Code 0 still too high, or code 63 still too low with 62 agreeing: the pin cannot reach the
  // reference inside the range, and a second search would end the same way.
  assign passed      = low_ok && !cmp_out;
  assign unreachable = (found == 6'd0 && !low_ok) || (found == TOP && low_ok && cmp_out);

  // A failed check searches once more before it flags. A supply dip during the search leaves a
  // good die whose second search, after the dip, finds the right code, and one retry bounds the
  // time to done.
  assign verdict = state == CHECK && sample && high_side;
  assign retry   = verdict && !passed && !unreachable && !retried;
  assign finish  = state == RECOVER && timer == 5'(RECOVER_CYCLES);

  always_comb begin
    next_trim = trim;
    case (state)
      SETTLE: next_trim = settled ? MSB : RESET_CODE;
      SEARCH: if (sample) next_trim = last_bit ? low_code : (kept | (mask >> 1));
      CHECK: begin
        if (sample && !high_side)  next_trim = high_code;
        else if (retry)            next_trim = MSB;
        else if (verdict)          next_trim = passed ? found : RESET_CODE;
      end
      default: ;
    endcase
  end

  // code, flag and progress, frozen once done has risen
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim       <= RESET_CODE;
      calibrated <= 1'b0;
      fault      <= 1'b0;
    end else if (!calibrated) begin
      trim <= next_trim;
      if (state == SETTLE) fault <= 1'b0;
      if (verdict && !retry) fault <= !passed;
      if (finish)            calibrated <= 1'b1;
    end
  end

  // Both inputs are kept flops and fault never moves once calibrated is set, so the flag rises
  // with done and holds through a power-down.
  assign cal_fail = calibrated & fault;

  // search sequence
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state     <= SETTLE;
      timer     <= '0;
      phase     <= '0;
      mask      <= MSB;
      found     <= '0;
      high_side <= 1'b0;
      low_ok    <= 1'b0;
      retried   <= 1'b0;
      rep_en    <= 1'b0;
      cmp_clk   <= 1'b0;
      hold      <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          rep_en <= !calibrated;
          if (!settled) begin
            timer <= timer + 5'd1;
          end else if (calibrated) begin
            hold  <= 1'b1;
            timer <= 5'(RECOVER_CYCLES);
            state <= RECOVER;
          end else begin
            mask  <= MSB;
            phase <= '0;
            state <= SEARCH;
          end
        end

        SEARCH: begin
          phase <= phase + 2'd1;
          if (strobe) cmp_clk <= 1'b1;
          if (sample) begin
            cmp_clk <= 1'b0;
            phase   <= '0;
            mask    <= mask >> 1;
            if (last_bit) begin
              found     <= kept;
              high_side <= 1'b0;
              state     <= CHECK;
            end
          end
        end

        CHECK: begin
          phase <= phase + 2'd1;
          if (strobe) cmp_clk <= 1'b1;
          if (sample) begin
            cmp_clk <= 1'b0;
            phase   <= '0;
            if (!high_side) begin
              low_ok    <= cmp_out;
              high_side <= 1'b1;
            end else if (retry) begin
              retried <= 1'b1;
              mask    <= MSB;
              state   <= SEARCH;
            end else begin
              timer <= '0;
              state <= FINAL;
            end
          end
        end

        FINAL: begin
          if (timer == 5'(FINAL_CYCLES - 1)) begin
            hold  <= 1'b1;
            timer <= '0;
            state <= RECOVER;
          end else begin
            timer <= timer + 5'd1;
          end
        end

        RECOVER: begin
          rep_en <= 1'b0;
          if (finish) begin
            done  <= 1'b1;
            state <= FINISHED;
          end else begin
            timer <= timer + 5'd1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
