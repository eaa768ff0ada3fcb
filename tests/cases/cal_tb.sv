// Calibration logic testbench

`timescale 1ns/1ps

module cal_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        recal = 1'b0;
  logic [15:0] q;
  logic        cal_sel, cal_we, cal_re, cal_pat, ready, fail, recal_seen;
  logic [3:0]  code;

  int pass_from = 16;
  int flaky_code = -1;
  int recal_at = -1;
  int recal_hold = 1;
  int pass_after_recal = -1;
  int reset_at = -1;
  int limit = 200;
  int cycle = 0;
  int unknown = 0;
  int ready_fell = -1;
  int start = 0;

  logic [10:0] wrapped;
  int          wrapper_mismatches = 0;

  tonwell8_cal dut (.*);

  tonwell8_cal_cosim wrapper (.din({q, recal, rst_n, clk}), .dout(wrapped));

  cal_replica_stub replica (
    .clk, .ready, .cal_sel, .cal_we, .cal_re, .cal_pat, .code,
    .pass_from, .flaky_code, .q
  );

  always #10 clk = ~clk;

  // flag any unknown output once reset has been asserted
  always @(cal_sel, cal_we, cal_re, cal_pat, code, ready, fail, recal_seen, posedge clk) begin
    if ($time > 0 && (^{cal_sel, cal_we, cal_re, cal_pat, code, ready, fail, recal_seen}) === 1'bx) begin
      unknown++;
      $display("unknown output at %0t: %b %b %b %b %b %b %b %b", $time, cal_sel, cal_we, cal_re,
               cal_pat, code, ready, fail, recal_seen);
    end
  end

  // compare the d_cosim wrapper bit by bit
  always @(negedge clk) begin
    if (wrapped !== {recal_seen, fail, ready, code, cal_pat, cal_re, cal_we, cal_sel})
      wrapper_mismatches++;
  end

  initial begin
    void'($value$plusargs("pass_from=%d", pass_from));
    void'($value$plusargs("flaky_code=%d", flaky_code));
    void'($value$plusargs("recal_at=%d", recal_at));
    void'($value$plusargs("recal_hold=%d", recal_hold));
    void'($value$plusargs("pass_after_recal=%d", pass_after_recal));
    void'($value$plusargs("reset_at=%d", reset_at));

    // assert reset at time zero, release it between edges after two cycles
    rst_n = 1'b0;
    #1;
    if (ready !== 1'b0 || code !== 4'd0 || fail !== 1'b0) begin
      unknown++;
      $display("reset did not clear the outputs");
    end
    #44 rst_n = 1'b1;

    // count edges from the release
    repeat (limit) begin
      @(posedge clk);
      cycle++;
      #1;

      // raise recal for recal_hold edges
      if (cycle == recal_at - 1) begin
        recal = 1'b1;
        if (pass_after_recal >= 0) pass_from = pass_after_recal;
      end
      if (cycle == recal_at) begin
        if (ready === 1'b0) ready_fell = cycle;
        start = cycle;
      end
      if (cycle == recal_at + recal_hold - 1) recal = 1'b0;

      // pulse reset between edges
      if (cycle == reset_at) begin
        #4 rst_n = 1'b0;
        #1;
        $display("reset_cleared ready=%0d code=%0d fail=%0d", ready, code, fail);
        #4 rst_n = 1'b1;
        start = cycle;
      end

      if (ready === 1'b1 && cycle > recal_at && cycle > reset_at) begin
        $display("done cycles=%0d code=%0d fail=%0d", cycle - start, code, fail);
        break;
      end
    end

    // let the outputs settle for a few cycles
    repeat (4) @(posedge clk);
    $display("ready=%0d code=%0d fail=%0d ready_fell=%0d", ready, code, fail, ready_fell);
    $display("writes replica=%0d data=%0d", replica.replica_writes, replica.data_writes);
    for (int i = 0; i < 16; i++) $display("reads code=%0d count=%0d", i, replica.reads[i]);
    $display("unknown=%0d", unknown);
    $display("wrapper_mismatches=%0d", wrapper_mismatches);
    $finish;
  end

endmodule
