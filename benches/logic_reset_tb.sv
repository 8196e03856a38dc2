// Reset test of umabias_sar in Icarus: reset at power-up, in every state of the search and after done
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real        PERIOD      = 250.0;
  localparam logic [5:0] TARGET      = 6'd27;
  localparam int         DONE_CYCLES = 40;
  localparam int         LAST_STOP   = 44;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp_out = 1'b0;
  logic [5:0] trim;
  logic       rep_en;
  logic       cmp_clk;
  logic       done;

  logic [8:0] outputs;
  logic [8:0] seen_unknown = '0;
  int         reset_errors = 0;
  int         search_errors = 0;
  bit         sampling = 1'b0;

  umabias_sar dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp_out (cmp_out),
    .trim    (trim),
    .rep_en  (rep_en),
    .cmp_clk (cmp_clk),
    .done    (done)
  );

  assign outputs = {done, cmp_clk, rep_en, trim};

  always #(PERIOD / 2) clk = ~clk;

  // clocked comparator: the current is too low while the code is at or below the target
  always @(cmp_clk or trim)
    if (cmp_clk) cmp_out = (trim <= TARGET);

  function automatic string output_name(int index);
    if (index < 6) return $sformatf("trim[%0d]", index);
    case (index)
      6:       return "rep_en";
      7:       return "cmp_clk";
      default: return "done";
    endcase
  endfunction

  function automatic string state_name();
    if (dut.rst_sync_n !== 1'b1) return "SYNC";
    return dut.state.name();
  endfunction

  task automatic sample();
    for (int index = 0; index < 9; index++)
      if ($isunknown(outputs[index])) seen_unknown[index] = 1'b1;
  endtask

  task automatic check_reset();
    if (trim !== dut.RESET_CODE || rep_en !== 1'b0 || cmp_clk !== 1'b0 || done !== 1'b0) begin
      reset_errors++;
      $display("at %0t under reset: trim %b rep_en %b cmp_clk %b done %b", $time, trim, rep_en, cmp_clk,
               done);
    end
  endtask

  task automatic check_search(string where);
    if (done !== 1'b1 || trim !== TARGET || rep_en !== 1'b0 || cmp_clk !== 1'b0) begin
      search_errors++;
      $display("%s: trim %b rep_en %b cmp_clk %b done %b", where, trim, rep_en, cmp_clk, done);
    end
  endtask

  // sample every output just after each clock edge
  always @(clk)
    if (sampling) #1 sample();

  initial begin
    // rst_n goes from X to 0 at time 0, so the asynchronous reset sees a falling edge
    rst_n = 1'b0;
    sampling = 1'b1;
    #1 sample();
    check_reset();
    repeat (3) @(posedge clk);

    // released at a falling clock edge, asserted again a quarter period after the stop-th rising edge
    for (int stop = 0; stop <= LAST_STOP; stop++) begin
      @(negedge clk) rst_n = 1'b1;
      repeat (stop) @(posedge clk);
      #(PERIOD / 4);
      if (stop >= DONE_CYCLES) check_search($sformatf("%0d cycles after the release", stop));
      $display("reset in state %s", state_name());
      rst_n = 1'b0;
      #1 sample();
      check_reset();
      repeat (2) @(posedge clk);
      #1 check_reset();
    end

    // one whole search after the last reset
    @(negedge clk) rst_n = 1'b1;
    repeat (DONE_CYCLES) @(posedge clk);
    #1 check_search("after the last release");

    for (int index = 0; index < 9; index++)
      if (seen_unknown[index]) $display("unknown output %s", output_name(index));
    $display("unknown_outputs %0d", $countones(seen_unknown));
    $display("reset_errors %0d", reset_errors);
    $display("search_errors %0d", search_errors);
    $display("reset test complete");
    $finish;
  end

endmodule
