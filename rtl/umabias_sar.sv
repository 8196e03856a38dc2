// Power-up trim search for the Umabias bias macro. After reset is released and synchronised, the
// replica is switched on at the reset code for six settling cycles, then each trim bit from the
// MSB down is tried for three settling cycles and judged in one strobe cycle, keeping it when the
// comparator says the current is still too low, and a kept code of 0 is judged once more on its
// own. The final code is then held, the replica is switched off, and done rises two cycles later.
// When the pin cannot reach the reference inside the range (code 63 still too low, or code 0
// still too high), the reset code is held instead and cal_fail rises with done.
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
    RECOVER,
    FINISHED
  } state_t;

  localparam int SETTLE_CYCLES  = 6;
  localparam int RECOVER_CYCLES = 2;

  logic [1:0] reset_sync;
  logic       rst_sync_n;
  state_t     state;
  logic [2:0] timer;
  logic [1:0] phase;
  logic [5:0] mask;
  logic [5:0] kept;
  logic       fault;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n or posedge pd) begin
    if (!rst_n || pd) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // The comparator's SR latch has held its decision since early in the strobe cycle, so cmp_out
  // is sampled directly at the edge that ends it.
  assign kept = cmp_out ? trim : (trim & ~mask);

  // search sequence
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state    <= SETTLE;
      timer    <= '0;
      phase    <= '0;
      mask     <= 6'b100000;
      trim     <= RESET_CODE;
      rep_en   <= 1'b0;
      cmp_clk  <= 1'b0;
      done     <= 1'b0;
      fault    <= 1'b0;
      cal_fail <= 1'b0;
      hold     <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          rep_en <= 1'b1;
          if (timer == 3'(SETTLE_CYCLES)) begin
            trim  <= mask;
            timer <= '0;
            state <= SEARCH;
          end else begin
            timer <= timer + 3'd1;
          end
        end

        SEARCH: begin
          phase <= phase + 2'd1;
          if (phase == 2'd2) cmp_clk <= 1'b1;
          if (phase == 2'd3) begin
            cmp_clk <= 1'b0;
            mask    <= mask >> 1;
            if (!mask[0]) begin
              trim <= kept | (mask >> 1);
            end else if (kept == 6'd0) begin
              // Only code 1 was judged, so code 0 gets a decision of its own, with the replica
              // still on. The step from code 1 is one LSB, and two cycles settle it.
              trim  <= 6'd0;
              state <= CHECK;
            end else if (kept == 6'd63) begin
              // code 63 still too low
              trim   <= RESET_CODE;
              fault  <= 1'b1;
              rep_en <= 1'b0;
              hold   <= 1'b1;
              state  <= RECOVER;
            end else begin
              trim   <= kept;
              rep_en <= 1'b0;
              hold   <= 1'b1;
              state  <= RECOVER;
            end
          end
        end

        CHECK: begin
          phase <= phase + 2'd1;
          if (phase == 2'd1) cmp_clk <= 1'b1;
          if (phase == 2'd2) begin
            cmp_clk <= 1'b0;
            rep_en  <= 1'b0;
            hold    <= 1'b1;
            state   <= RECOVER;
            // code 0 still too high
            if (!cmp_out) begin
              trim  <= RESET_CODE;
              fault <= 1'b1;
            end
          end
        end

        RECOVER: begin
          if (timer == 3'(RECOVER_CYCLES)) begin
            done     <= 1'b1;
            cal_fail <= fault;
            state    <= FINISHED;
          end else begin
            timer <= timer + 3'd1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
