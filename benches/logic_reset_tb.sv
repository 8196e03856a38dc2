// Reset and power-down test of umabias_sar in Icarus: reset and pd in every state, with the clock
// running and stopped
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD       = 250.0;
  localparam int  DONE_CYCLES  = 39;
  localparam int  WAKE_CYCLES  = 21;
  localparam int  QUIET_CYCLES = 22;
  localparam int  RESTART_DONE = 53;
  localparam int  LAST_STOP    = 44;
  localparam int  DOWN_CYCLES  = 3;
  localparam int  RUNS         = 4;

  logic       clk = 1'b0;
  logic       running = 1'b1;
  logic       rst_n;
  logic       pd = 1'b0;
  logic       cmp_out = 1'b0;
  logic [5:0] trim;
  logic       rep_en;
  logic       cmp_clk;
  logic       done;
  logic       cal_fail;
  logic       hold;

  logic [10:0] outputs;
  logic [10:0] seen_unknown = '0;
  int          reset_errors = 0;
  int          search_errors = 0;
  int          powerdown_errors = 0;
  int          target = 27;
  logic [5:0]  expected_code = 6'd27;
  logic        expected_flag = 1'b0;
  bit          sampling = 1'b0;
  int          edges_since_release = 0;
  int          first_strobe = 0;

  umabias_sar dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .cmp_out  (cmp_out),
    .pd       (pd),
    .trim     (trim),
    .rep_en   (rep_en),
    .cmp_clk  (cmp_clk),
    .done     (done),
    .cal_fail (cal_fail),
    .hold     (hold)
  );

  assign outputs = {hold, cal_fail, done, cmp_clk, rep_en, trim};

  // the clock stops only in its low phase
  always #(PERIOD / 2) if (running || clk) clk = ~clk;

  // clocked comparator: the current is too low while the code is at or below the target
  always @(cmp_clk or trim or target)
    if (cmp_clk) cmp_out = (int'(trim) <= target);

  // the flag only ever rises with done
  always @(cal_fail)
    if (cal_fail === 1'b1 && done !== 1'b1) begin
      search_errors++;
      $display("at %0t cal_fail rose without done", $time);
    end

  // edge of the first strobe after a release
  always @(posedge clk) edges_since_release++;
  always @(posedge cmp_clk) if (first_strobe == 0) first_strobe = edges_since_release;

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
      9:       return "cal_fail";
      default: return "hold";
    endcase
  endfunction

  function automatic string state_name();
    if (dut.rst_sync_n !== 1'b1) return "SYNC";
    return dut.state.name();
  endfunction

  task automatic sample();
    for (int index = 0; index < 11; index++)
      if ($isunknown(outputs[index])) seen_unknown[index] = 1'b1;
  endtask

  task automatic check_reset();
    if (trim !== dut.RESET_CODE || rep_en !== 1'b0 || cmp_clk !== 1'b0 || done !== 1'b0 || cal_fail !== 1'b0
        || hold !== 1'b0) begin
      reset_errors++;
      $display("at %0t under reset: trim %b rep_en %b cmp_clk %b done %b cal_fail %b hold %b", $time, trim,
               rep_en, cmp_clk, done, cal_fail, hold);
    end
  endtask

  // under pd the search is cleared, and a finished code and flag are kept
  task automatic check_powerdown(bit finished);
    if (rep_en !== 1'b0 || cmp_clk !== 1'b0 || done !== 1'b0 || hold !== 1'b0
        || (finished && (trim !== expected_code || cal_fail !== expected_flag))) begin
      powerdown_errors++;
      $display("at %0t under pd: trim %b rep_en %b cmp_clk %b done %b cal_fail %b hold %b", $time, trim,
               rep_en, cmp_clk, done, cal_fail, hold);
    end
  endtask

  task automatic check_search(string where);
    if (done !== 1'b1 || hold !== 1'b1 || trim !== expected_code || cal_fail !== expected_flag
        || rep_en !== 1'b0 || cmp_clk !== 1'b0) begin
      search_errors++;
      $display("%s, target %0d: trim %b rep_en %b cmp_clk %b done %b cal_fail %b hold %b", where, target, trim,
               rep_en, cmp_clk, done, cal_fail, hold);
    end
  endtask

  task automatic restart_count();
    edges_since_release = 0;
    first_strobe = 0;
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
        restart_count();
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

      // Power-down a quarter period after the stop-th rising edge, for three cycles, with the
      // clock stopped in every other one. After done the wake keeps the code and flag and raises
      // hold and done on their edges; before done the search starts again after the wake.
      for (int stop = 0; stop <= LAST_STOP; stop++) begin
        @(negedge clk) rst_n = 1'b1;
        restart_count();
        repeat (stop) @(posedge clk);
        #(PERIOD / 4);
        $display("power-down in state %s", state_name());
        pd = 1'b1;
        #1 sample();
        check_powerdown(stop >= DONE_CYCLES);
        running = stop % 2 == 0;
        repeat (DOWN_CYCLES) #(PERIOD);
        #1 check_powerdown(stop >= DONE_CYCLES);
        running = 1'b1;
        @(negedge clk) pd = 1'b0;
        restart_count();
        if (stop >= DONE_CYCLES) begin
          repeat (WAKE_CYCLES - 1) @(posedge clk);
          #1 if (done !== 1'b0 || hold !== 1'b1) begin
            powerdown_errors++;
            $display("wake after the stop at %0d: done %b hold %b on edge %0d", stop, done, hold, WAKE_CYCLES - 1);
          end
          @(posedge clk);
          #1 check_search($sformatf("wake after a power-down %0d cycles after the release", stop));
        end else begin
          repeat (RESTART_DONE - 1) @(posedge clk);
          #1 if (done !== 1'b0) begin
            powerdown_errors++;
            $display("search restarted at %0d: done on edge %0d", stop, RESTART_DONE - 1);
          end
          @(posedge clk);
          #1 check_search($sformatf("search restarted by a power-down %0d cycles after the release", stop));
        end
        if (first_strobe != 0 && first_strobe <= QUIET_CYCLES) begin
          powerdown_errors++;
          $display("a strobe on edge %0d after the power-down at %0d", first_strobe, stop);
        end
        rst_n = 1'b0;
        #1 check_reset();
        repeat (2) @(posedge clk);
      end

      // one whole search after the last reset
      @(negedge clk) rst_n = 1'b1;
        restart_count();
      repeat (DONE_CYCLES) @(posedge clk);
      #1 check_search("after the last release");
      rst_n = 1'b0;
      #1 check_reset();
      repeat (2) @(posedge clk);
    end

    for (int index = 0; index < 11; index++)
      if (seen_unknown[index]) $display("unknown output %s", output_name(index));
    $display("unknown_outputs %0d", $countones(seen_unknown));
    $display("reset_errors %0d", reset_errors);
    $display("search_errors %0d", search_errors);
    $display("powerdown_errors %0d", powerdown_errors);
    $display("reset test complete");
    $finish;
  end

endmodule
