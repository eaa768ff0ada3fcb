// Calibration logic reset test

`timescale 1ns/1ps

module cal_reset;

  // Outputs may be unknown only until the asynchronous reset has reached them.
  localparam realtime SETTLE = 15;
  localparam realtime HOLD_WINDOW = 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        recal = 1'b0;
  logic [15:0] q = 16'hxxxx;
  logic        cal_sel, cal_we, cal_re, cal_pat, ready, fail, recal_seen;
  logic [3:0]  code;
  wire  [10:0] outputs = {recal_seen, fail, ready, code, cal_pat, cal_re, cal_we, cal_sel};

  int pass_from = 5;
  int recal_mode = 0;
  int q_mode = 0;
  int reset_at = -1;
  int recal_at = -1;
  int cycles = 80;
  int cycle = 0;
  int unknown = 0;
  int wrong = 0;
  int reads = 0;
  bit monitor = 1'b0;

  logic       taken_cal, taken_we, taken_re, taken_pat;
  logic [3:0] taken_code;
  logic [15:0] latched = 16'hxxxx;
  logic       written = 1'b0;
  bit         unknown_given = 1'b0;

  tonwell8_cal dut (.*);

  // run the clock from time zero
  // The RTL's flip-flops take a reset that is low from time zero only at the first rising edge of
  // CLK, because no edge of RST_N wakes them. That edge comes at 10 ns, before the check starts.
  always #10 clk = ~clk;

  // take requests as the macro's input flops do
  always @(posedge clk) begin
    taken_cal  <= ready === 1'b0 && cal_sel === 1'b1;
    taken_we   <= cal_we;
    taken_re   <= cal_re;
    taken_pat  <= cal_pat;
    taken_code <= code;
  end

  // perform the access and drive q
  // Mode 0 holds the last read as the sense latches do, unknown before the first read. Mode 1
  // leaves q unknown except from the fall of CLK before each read's sampling edge to HOLD_WINDOW
  // after it. Mode 2 is mode 0 with the first read at the passing code unknown, which the logic
  // is not required to survive.
  always @(negedge clk) begin
    if (taken_cal === 1'b1 && taken_we === 1'b1 && taken_pat === 1'b1) written = 1'b1;
    if (taken_cal === 1'b1 && taken_re === 1'b1) begin
      reads++;
      if (!written) latched = 16'hxxxx;
      else if (q_mode == 2 && taken_code == pass_from && !unknown_given) begin
        latched = 16'hxxxx;
        unknown_given = 1'b1;
      end
      else if (taken_code >= pass_from) latched = 16'hAAAA;
      else latched = 16'hFFFF;
      q = latched;
      fork
        if (q_mode == 1) #(10 + HOLD_WINDOW) q = 16'hxxxx;
      join_none
    end
  end

  // flag every unknown output once the reset has settled
  always @(outputs, monitor) begin
    if (monitor && ^outputs === 1'bx) begin
      unknown++;
      if (unknown <= 10) $display("unknown output at %0t ns in cycle %0d: %b", $time, cycle, outputs);
    end
  end

  // check the values that the reset gives
  task check_reset(string when);
    if (outputs !== 11'b0) begin
      wrong++;
      $display("outputs %b %s, not all 0", outputs, when);
    end
  endtask

  initial begin
    void'($value$plusargs("pass_from=%d", pass_from));
    void'($value$plusargs("recal_mode=%d", recal_mode));
    void'($value$plusargs("q_mode=%d", q_mode));
    void'($value$plusargs("reset_at=%d", reset_at));
    void'($value$plusargs("recal_at=%d", recal_at));
    void'($value$plusargs("cycles=%d", cycles));

    // hold reset from time zero for three edges
    if (recal_mode == 1) recal = 1'bx;
    #(SETTLE) monitor = 1'b1;
    check_reset("with RST_N low");
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    recal = 1'b0;

    // run a calibration and some cycles after it
    while (cycle < cycles) begin
      @(posedge clk);
      cycle++;
      #1;

      // pulse recal for one edge
      if (cycle == recal_at - 1) recal = 1'b1;
      if (cycle == recal_at) recal = 1'b0;

      // leave recal unknown after the calibration
      if (recal_mode == 2 && ready === 1'b1) recal = 1'bx;

      // assert reset for one cycle
      if (cycle == reset_at) begin
        #4 rst_n = 1'b0;
        if (recal_mode == 1) recal = 1'bx;
        #(SETTLE - 5) check_reset("after RST_N fell in a calibration");
        @(posedge clk);
        cycle++;
        #3 rst_n = 1'b1;
        recal = 1'b0;
      end
    end

    $display("reads=%0d ready=%b code=%0d fail=%b", reads, ready, code, fail);
    if (ready !== 1'b1) begin
      wrong++;
      $display("no calibration ended in %0d cycles", cycles);
    end
    $display("unknown=%0d wrong=%0d", unknown, wrong);
    $finish;
  end

endmodule
