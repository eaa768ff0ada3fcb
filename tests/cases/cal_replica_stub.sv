// Replica row stand-in for the calibration tests

// Requests are captured at the edge after the logic drives them, as by the
// macro's input flops, and q settles at the falling edge of that cycle. A
// replica read returns the checkerboard once the captured code reaches
// pass_from; earlier codes read 16'hFFFF, as a too early SAE does.
module cal_replica_stub (
  input  logic        clk,
  input  logic        ready,
  input  logic        cal_sel,
  input  logic        cal_we,
  input  logic        cal_re,
  input  logic        cal_pat,
  input  logic [3:0]  code,
  input  int          pass_from,
  input  int          flaky_code,
  output logic [15:0] q
);

  int         data_writes;
  int         replica_writes;
  int         reads [16];

  logic       taken_sel, taken_we, taken_re, taken_pat, taken_cal;
  logic [3:0] taken_code;
  logic       written;
  int         reads_at_code [16];

  initial begin
    q = 16'h0000;
    written = 1'b0;
    data_writes = 0;
    replica_writes = 0;
    taken_cal = 1'b0;
    for (int i = 0; i < 16; i++) begin
      reads[i] = 0;
      reads_at_code[i] = 0;
    end
  end

  // capture as the input flops do, the mux selected by ready
  always @(posedge clk) begin
    taken_cal  <= !ready;
    taken_sel  <= cal_sel;
    taken_we   <= cal_we;
    taken_re   <= cal_re;
    taken_pat  <= cal_pat;
    taken_code <= code;
  end

  // perform the access
  always @(negedge clk) begin
    if (taken_cal && taken_we) begin
      if (!taken_sel) data_writes++;
      else if (taken_pat) begin
        written = 1'b1;
        replica_writes++;
      end
    end
    if (taken_cal && taken_re && taken_sel) begin
      reads[taken_code]++;
      reads_at_code[taken_code]++;
      if (!written)
        q = 16'h0000;
      else if (taken_code == flaky_code && reads_at_code[taken_code] % 2 == 1)
        q = 16'hFFFF;
      else if (taken_code >= pass_from)
        q = 16'hAAAA;
      else
        q = 16'hFFFF;
    end
  end

endmodule
