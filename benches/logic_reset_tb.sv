// Reset test of umabias_sar in Icarus: reset at power-up, in every state of the search and after done
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD      = 250.0;
  localparam int  DONE_CYCLES = 40;
  localparam int  LAST_STOP   = 44;
  localparam int  RUNS        = 4;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp_out = 1'b0;
  logic [5:0] trim;
  logic       rep_en;
  logic       cmp_clk;
  logic       done;
  logic       cal_fail;
  logic       hold;

  logic [9:0] outputs;
  logic [9:0] seen_unknown = '0;
  int         reset_errors = 0;
  int         search_errors = 0;
  int         target = 27;
  logic [5:0] expected_code = 6'd27;
  logic       expected_flag = 1'b0;
  bit         sampling = 1'b0;

  umabias_sar dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .cmp_out  (cmp_out),
    .pd       (1'b0),
    .trim     (trim),
    .rep_en   (rep_en),
    .cmp_clk  (cmp_clk),
    .done     (done),
    .cal_fail (cal_fail),
    .hold     (hold)
  );

  assign outputs = {cal_fail, done, cmp_clk, rep_en, trim};

  always #(PERIOD / 2) clk = ~clk;

  // clocked comparator: the current is too low while the code is at or below the target
  always @(cmp_clk or trim or target)
    if (cmp_clk) cmp_out = (int'(trim) <= target);

  // the flag only ever rises with done
  always @(cal_fail)
    if (cal_fail === 1'b1 && done !== 1'b1) begin
      search_errors++;
      $display("at %0t cal_fail rose without done", $time);
    end

  // Target of the comparator stand-in in each run, and the code and flag the search must leave.
  // A target of -1 makes every decision "too high", and 63 every decision "too low".
  task automatic choose(int run);
    case (run)
      0:       begin target = 27; expected_code = 6'd27; expected_flag = 1'b0; end
      1:       begin target = 0;  expected_code = 6'd0;  expected_flag = 1'b0; end
      2:       begin target = -1; expected_code = 6'd42; expected_flag = 1'b1; end
      default: begin target = 63; expected_code = 6'd42; expected_flag = 1'b1; end
    endcase
  endtask

  function automatic string output_name(int index);
    if (index < 6) return $sformatf("trim[%0d]", index);
    case (index)
      6:       return "rep_en";
      7:       return "cmp_clk";
      8:       return "done";
      default: return "cal_fail";
    endcase
  endfunction

  function automatic string state_name();
    if (dut.rst_sync_n !== 1'b1) return "SYNC";
    return dut.state.name();
  endfunction

  task automatic sample();
    for (int index = 0; index < 10; index++)
      if ($isunknown(outputs[index])) seen_unknown[index] = 1'b1;
  endtask

  task automatic check_reset();
    if (trim !== dut.RESET_CODE || rep_en !== 1'b0 || cmp_clk !== 1'b0 || done !== 1'b0 || cal_fail !== 1'b0)
    begin
      reset_errors++;
      $display("at %0t under reset: trim %b rep_en %b cmp_clk %b done %b cal_fail %b", $time, trim, rep_en,
               cmp_clk, done, cal_fail);
    end
  endtask

  task automatic check_search(string where);
    if (done !== 1'b1 || trim !== expected_code || cal_fail !== expected_flag || rep_en !== 1'b0
        || cmp_clk !== 1'b0) begin
      search_errors++;
      $display("%s, target %0d: trim %b rep_en %b cmp_clk %b done %b cal_fail %b", where, target, trim,
               rep_en, cmp_clk, done, cal_fail);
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

    for (int run = 0; run < RUNS; run++) begin
      choose(run);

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
      rst_n = 1'b0;
      #1 check_reset();
      repeat (2) @(posedge clk);
    end

    for (int index = 0; index < 10; index++)
      if (seen_unknown[index]) $display("unknown output %s", output_name(index));
    $display("unknown_outputs %0d", $countones(seen_unknown));
    $display("reset_errors %0d", reset_errors);
    $display("search_errors %0d", search_errors);
    $display("reset test complete");
    $finish;
  end

endmodule
