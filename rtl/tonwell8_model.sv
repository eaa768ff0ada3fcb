// tonwell8 real-number model

`timescale 1ns/1ps

module tonwell8_model (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        RECAL,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  output logic        READY,
  output logic        CAL_FAIL,
  output logic [3:0]  CAL_CODE,
  input  real         vdd,
  input  real         temp
);

  localparam int REPLICA = 16;
  localparam logic [15:0] CHECKERBOARD = 16'hAAAA;
  localparam logic [15:0] UNDISCHARGED = 16'hFFFF;
  localparam real KELVIN = 273.15;

  // Block figures at the point of the block runs (vdd_ref, temp_ref). The defaults are rough
  // ss_1v40_m40 figures and only stand until a parameter file is read.
  real vdd_ref = 1.4;
  real temp_ref = -40.0;
  real clk_to_rden_ns = 2.3;
  real rden_fall_ns = 0.6;
  real rden_to_rwl_ns = 0.56;
  real replica_wordline_ns = 0.56;
  real data_bitline_ns = 1.2;
  real replica_bitline_ns = 1.25;
  real sae_to_q_ns = 0.6;
  real latch_setup_ns = 0.2;
  real clk_to_wren_ns = 2.3;
  real wren_to_wwl_ns = 0.6;
  real cell_write_ns = 0.8;
  real tap_ns [0:15];
  real standby_ref_ua = 0.36;

  // Shape of the alpha-power delay law, one set for kit logic and one for two-high nMOS stacks
  real logic_vt0 = 0.868;
  real logic_vt_tc = -0.00136;
  real logic_alpha = 1.52;
  real logic_mobility_exp = 0.72;
  real stack_vt0 = 0.876;
  real stack_vt_tc = -0.00084;
  real stack_alpha = 1.47;
  real stack_mobility_exp = 0.64;

  // Leakage grows by e for every leak_temp_c and every leak_vdd_v
  real leak_temp_c = 68.88;
  real leak_vdd_v = 2.735;

  // figures at the present vdd and temp
  real logic_scale, stack_scale;
  real wordline_ns, data_trip_ns, replica_trip_ns, write_ns, standby_ua;
  real sae_ns [0:15];
  real access_ns [0:15];
  logic [15:0] replica_pass;
  logic [15:0] data_pass;
  int calibrated_code;
  logic loaded = 1'b0;

  // storage, words 0 to 15 and the replica row
  logic [15:0] memory [0:REPLICA];
  logic [15:0] latch;

  // calibration logic
  logic       cal_sel, cal_we, cal_re, cal_pat, ready, fail, recal_seen;
  logic [3:0] code;

  // clock gate of tonwell8_core (dlclkp_1): the enable passes while CLK is low and is held
  // while it is high, and the logic is clocked only while the enable is high
  logic clk_enable = 1'b1;
  logic clk_logic;

  always @(CLK, RECAL, recal_seen, ready)
    if (!CLK) clk_enable = RECAL | recal_seen | !ready;

  assign clk_logic = CLK & clk_enable;

  tonwell8_cal cal (
    .clk        (clk_logic),
    .rst_n      (RST_N),
    .recal      (RECAL),
    .q          (Q),
    .cal_sel    (cal_sel),
    .cal_we     (cal_we),
    .cal_re     (cal_re),
    .cal_pat    (cal_pat),
    .code       (code),
    .ready      (ready),
    .fail       (fail),
    .recal_seen (recal_seen)
  );

  assign READY = ready;
  assign CAL_FAIL = fail;
  assign CAL_CODE = code;
  assign Q = latch;

  // threshold and delay law
  function automatic real threshold(input real vt0, input real vt_tc, input real celsius);
    return vt0 + vt_tc * (celsius - 27.0);
  endfunction

  function automatic real gate_delay(input real supply, input real celsius, input real vt0,
                                     input real vt_tc, input real alpha, input real mobility_exp);
    real overdrive, mobility;
    overdrive = supply - threshold(vt0, vt_tc, celsius);
    if (overdrive < 0.05) overdrive = 0.05;
    mobility = ((celsius + KELVIN) / (27.0 + KELVIN)) ** (-mobility_exp);
    return supply / (mobility * overdrive ** alpha);
  endfunction

  function automatic real logic_delay(input real supply, input real celsius);
    return gate_delay(supply, celsius, logic_vt0, logic_vt_tc, logic_alpha, logic_mobility_exp);
  endfunction

  function automatic real stack_delay(input real supply, input real celsius);
    return gate_delay(supply, celsius, stack_vt0, stack_vt_tc, stack_alpha, stack_mobility_exp);
  endfunction

  // read the parameter file
  function automatic void set_parameter(input string name, input real value);
    int tap;
    if (name.len() > 4 && name.substr(0, 3) == "tap_" && $sscanf(name.substr(4, name.len() - 4),
        "%d_ns", tap) == 1 && tap >= 0 && tap < 16) begin
      tap_ns[tap] = value;
      return;
    end
    if (name == "vdd_ref") vdd_ref = value;
    else if (name == "temp_ref") temp_ref = value;
    else if (name == "clk_to_rden_ns") clk_to_rden_ns = value;
    else if (name == "rden_fall_ns") rden_fall_ns = value;
    else if (name == "rden_to_rwl_ns") rden_to_rwl_ns = value;
    else if (name == "replica_wordline_ns") replica_wordline_ns = value;
    else if (name == "data_bitline_ns") data_bitline_ns = value;
    else if (name == "replica_bitline_ns") replica_bitline_ns = value;
    else if (name == "sae_to_q_ns") sae_to_q_ns = value;
    else if (name == "latch_setup_ns") latch_setup_ns = value;
    else if (name == "clk_to_wren_ns") clk_to_wren_ns = value;
    else if (name == "wren_to_wwl_ns") wren_to_wwl_ns = value;
    else if (name == "cell_write_ns") cell_write_ns = value;
    else if (name == "standby_ref_ua") standby_ref_ua = value;
    else if (name == "logic_vt0") logic_vt0 = value;
    else if (name == "logic_vt_tc") logic_vt_tc = value;
    else if (name == "logic_alpha") logic_alpha = value;
    else if (name == "logic_mobility_exp") logic_mobility_exp = value;
    else if (name == "stack_vt0") stack_vt0 = value;
    else if (name == "stack_vt_tc") stack_vt_tc = value;
    else if (name == "stack_alpha") stack_alpha = value;
    else if (name == "stack_mobility_exp") stack_mobility_exp = value;
    else if (name == "leak_temp_c") leak_temp_c = value;
    else if (name == "leak_vdd_v") leak_vdd_v = value;
    else $fatal(1, "tonwell8_model: unknown parameter %s", name);
  endfunction

  localparam int NAMES = 40;

  initial begin
    string path, line, name, rest;
    int handle, count;
    real value;

    // placeholder taps, 25% a step
    for (int k = 0; k < 16; k++) tap_ns[k] = 0.2 * 1.25 ** k;

    if ($value$plusargs("model_params=%s", path)) begin
      handle = $fopen(path, "r");
      if (handle == 0) $fatal(1, "tonwell8_model: cannot open %s", path);
      count = 0;
      while ($fgets(line, handle)) begin
        if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
        if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
          $fatal(1, "tonwell8_model: unreadable line in %s: %s", path, line);
        set_parameter(name, value);
        count++;
      end
      $fclose(handle);
      if (count != NAMES)
        $fatal(1, "tonwell8_model: %s sets %0d parameters, not %0d", path, count, NAMES);
      $display("tonwell8_model: %0d parameters from %s", count, path);
    end else begin
      $display("tonwell8_model: no +model_params file, placeholder parameters");
    end
    loaded = 1'b1;
  end

  // delays at the present supply and temperature
  always @(vdd, temp, loaded) begin
    logic_scale = logic_delay(vdd, temp) / logic_delay(vdd_ref, temp_ref);
    stack_scale = stack_delay(vdd, temp) / stack_delay(vdd_ref, temp_ref);
    wordline_ns = rden_to_rwl_ns * logic_scale;
    data_trip_ns = wordline_ns + data_bitline_ns * stack_scale + latch_setup_ns * logic_scale;
    replica_trip_ns = replica_wordline_ns * logic_scale + replica_bitline_ns * stack_scale
                      + latch_setup_ns * logic_scale;
    write_ns = (clk_to_wren_ns + wren_to_wwl_ns) * logic_scale + cell_write_ns * stack_scale;
    standby_ua = standby_ref_ua * $exp((temp - temp_ref) / leak_temp_c)
                 * $exp((vdd - vdd_ref) / leak_vdd_v);
    for (int k = 0; k < 16; k++) begin
      sae_ns[k] = tap_ns[k] * stack_scale;
      access_ns[k] = clk_to_rden_ns * logic_scale + sae_ns[k] + sae_to_q_ns * logic_scale;
      data_pass[k] = sae_ns[k] > data_trip_ns;
    end
  end

  // replica read at each code
  // Kept in a block of its own, so that a testbench can force it.
  always @(vdd, temp, loaded) begin
    real scale_logic, scale_stack;
    scale_logic = logic_delay(vdd, temp) / logic_delay(vdd_ref, temp_ref);
    scale_stack = stack_delay(vdd, temp) / stack_delay(vdd_ref, temp_ref);
    for (int k = 0; k < 16; k++)
      replica_pass[k] = tap_ns[k] * scale_stack
                        > (replica_wordline_ns + latch_setup_ns) * scale_logic
                          + replica_bitline_ns * scale_stack;
  end

  // code the calibration will hold: first pass plus one guard step
  always @(replica_pass) begin
    calibrated_code = 15;
    for (int k = 15; k >= 0; k--) if (replica_pass[k]) calibrated_code = (k == 15) ? 15 : k + 1;
  end

  // request flops and RDEN
  // The mux select is READY as it stood before the edge, so the calibration's requests are
  // taken until the edge after READY rises.
  logic        take_ce, take_we, take_sel, rden;
  logic [3:0]  take_a, take_code;
  logic [15:0] take_d;
  int          read_id = 0;

  initial begin
    for (int row = 0; row <= REPLICA; row++) memory[row] = 16'h0000;
    latch = 16'h0000;
    rden = 1'b0;
  end

  always @(posedge CLK) begin
    take_ce   = ready ? CE : (cal_we | cal_re);
    take_we   = ready ? WE : cal_we;
    take_sel  = ready ? 1'b0 : cal_sel;
    take_a    = ready ? A : 4'd0;
    take_d    = ready ? D : (cal_pat ? CHECKERBOARD : ~CHECKERBOARD);
    take_code = code;
    if (take_ce && take_we) write_word(take_sel ? REPLICA : int'(take_a), take_d);
    if (take_ce && !take_we) read_word(take_sel ? REPLICA : int'(take_a), take_code);
  end

  // RDEN ends after the falling edge
  always @(negedge CLK) begin
    fork
      begin
        #(rden_fall_ns * logic_scale) rden = 1'b0;
      end
    join_none
  end

  task automatic write_word(input int row, input logic [15:0] data);
    fork
      begin
        #(write_ns) memory[row] = data;
      end
    join_none
  endtask

  // A read whose SAE comes before its bitline reaches the trip point returns 1 on every bit,
  // because the keeper holds the bitline high. A read whose SAE would come after RDEN falls
  // never fires, and Q holds.
  task automatic read_word(input int row, input logic [3:0] held);
    int id;
    logic passed;
    read_id++;
    id = read_id;
    fork
      begin
        #(clk_to_rden_ns * logic_scale) rden = 1'b1;
        #(sae_ns[held]);
        if (rden && id == read_id) begin
          passed = (row == REPLICA) ? replica_pass[held] : data_pass[held];
          #(sae_to_q_ns * logic_scale) latch = passed ? memory[row] : UNDISCHARGED;
        end
      end
    join_none
  endtask

endmodule
