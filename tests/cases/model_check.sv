// tonwell8_model check

`timescale 1ns/1ps

module model_check;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        recal = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] d = 16'h0000;
  logic [15:0] q;
  logic        ready, fail;
  logic [3:0]  code;
  real         vdd = 1.4;
  real         temp = -40.0;
  real         expect_access = 0.0;
  real         edge_time, access;
  int          errors = 0;
  int          expect_code = 8;
  int          expect_miss = 0;
  int          cycles = 0;
  int          force_pass = -1;

  tonwell8_model dut (
    .CLK(clk), .RST_N(rst_n), .RECAL(recal), .CE(ce), .WE(we), .A(a), .D(d),
    .Q(q), .READY(ready), .CAL_FAIL(fail), .CAL_CODE(code), .vdd(vdd), .temp(temp)
  );

  always #10 clk = ~clk;

  // request one access, a flop's clock-to-Q after the edge
  task automatic access_word(input logic write, input logic [3:0] address, input logic [15:0] data);
    @(posedge clk);
    #0.4;
    ce = 1'b1;
    we = write;
    a = address;
    d = data;
    @(posedge clk);
    edge_time = $realtime;
    #0.4;
    ce = 1'b0;
  endtask

  initial begin
    void'($value$plusargs("expect_code=%d", expect_code));
    void'($value$plusargs("expect_miss=%d", expect_miss));
    void'($value$plusargs("expect_access=%f", expect_access));
    void'($value$plusargs("force_pass=%d", force_pass));

    // stand in for the replica row's timing where asked
    if (force_pass >= 0) force dut.replica_pass = force_pass[15:0];

    // reset and calibrate
    repeat (2) @(posedge clk);
    #0.4 rst_n = 1'b1;
    while (!ready && cycles < 100) begin
      @(posedge clk);
      cycles++;
    end
    $display("calibrated code=%0d fail=%0d cycles=%0d", code, fail, cycles);
    if (code != expect_code) begin
      $display("error: code %0d, not %0d", code, expect_code);
      errors++;
    end

    // write two words, read them back, time the far word
    access_word(1'b1, 4'd14, 16'h0F0F);
    access_word(1'b1, 4'd15, 16'hF0F0);
    access_word(1'b0, 4'd14, 16'h0000);
    access_word(1'b0, 4'd15, 16'h0000);
    fork
      @(q);
      #19;
    join_any
    disable fork;
    access = $realtime - edge_time;
    $display("word 15 read %h after %0.4f ns", q, access);
    if (q != (expect_miss ? 16'hFFFF : 16'hF0F0)) begin
      $display("error: word 15 read %h", q);
      errors++;
    end
    if (expect_access > 0.0 && (access - expect_access > 0.002 || expect_access - access > 0.002)) begin
      $display("error: access %0.4f ns, not %0.4f ns", access, expect_access);
      errors++;
    end

    // the equations must speed up at a higher supply
    vdd = 1.95;
    #1;
    $display("access at 1.95 V %0.4f ns", dut.access_ns[code]);
    if (!(dut.access_ns[code] < access)) begin
      $display("error: access at 1.95 V is not shorter");
      errors++;
    end
    $display("done errors=%0d", errors);
    $finish;
  end

endmodule
