#!/usr/bin/env python3
"""Model sweep over supply and temperature"""

# Runs the real-number model in Icarus at every point of the sweep, with the calibration logic
# inside it: reset, calibration, then a write and a read of word 3. Writes one line a point
# to build/datasheet/model_sweep.csv (supply, temperature, held code, fail flag, access time).
# The model's parameters come from +model_params when MODEL_PARAMS names a file.

import csv
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.environ.get("MODEL_SV", os.path.join(ROOT, "rtl", "tonwell8_model.sv"))
LOGIC = os.path.join(ROOT, "rtl", "tonwell8_cal.sv")
OUT = os.path.join(ROOT, "build", "datasheet", "model_sweep.csv")
SUPPLIES = [round(1.40 + 0.05 * step, 2) for step in range(12)]
TEMPERATURES = [-40.0, 27.0, 125.0]

BENCH = r"""
`timescale 1ns/1ps
module model_sweep;
  logic clk = 0, rst_n = 0, recal = 0, ce = 0, we = 0;
  logic [3:0] a = 0;
  logic [15:0] d = 0;
  wire [15:0] q;
  wire ready, fail;
  wire [3:0] code;
  real vdd, temp, edge_time, access;
  int cycles;

  tonwell8_model dut (.CLK(clk), .RST_N(rst_n), .RECAL(recal), .CE(ce), .WE(we), .A(a), .D(d),
                      .Q(q), .READY(ready), .CAL_FAIL(fail), .CAL_CODE(code), .vdd(vdd), .temp(temp));

  always #10 clk = ~clk;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("temp=%f", temp))
      $fatal(1, "model_sweep: +vdd and +temp are needed");

    // reset, then wait for the held code
    #25 rst_n = 1;
    cycles = 0;
    while (!ready && cycles < 100) begin
      @(posedge clk);
      cycles++;
    end
    if (!ready) $fatal(1, "model_sweep: READY never rose");
    repeat (2) @(posedge clk);

    // write word 3, then read it
    #0.4 ce = 1; we = 1; a = 3; d = 16'h5A3C;
    @(posedge clk);
    #0.4 we = 0;
    @(posedge clk);
    edge_time = $realtime;
    #0.4 ce = 0;
    wait (q == 16'h5A3C || $realtime > edge_time + 19.0);
    if (q != 16'h5A3C) $fatal(1, "model_sweep: word 3 read back as %h", q);
    access = $realtime - edge_time;
    $display("point %0.3f %0.1f %0d %0d %0.4f", vdd, temp, code, fail, access);
    $finish;
  end
endmodule
"""


def main():
    for path in (MODEL, LOGIC):
        if not os.path.isfile(path):
            sys.exit(f"model_sweep: {path} is missing")
    work = tempfile.mkdtemp(prefix="model_sweep_")
    bench = os.path.join(work, "model_sweep.sv")
    with open(bench, "w") as handle:
        handle.write(BENCH)

    # compile the model, the logic and the bench
    binary = os.path.join(work, "model_sweep.vvp")
    print(f"compiling {MODEL}")
    subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "model_sweep", MODEL, LOGIC, bench],
                   check=True)

    # run every point
    extra = [f"+model_params={os.environ['MODEL_PARAMS']}"] if os.environ.get("MODEL_PARAMS") else []
    rows = []
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            result = subprocess.run(["vvp", "-n", binary, f"+vdd={vdd}", f"+temp={temp}"] + extra,
                                    capture_output=True, text=True)
            points = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("point ")]
            if result.returncode or len(points) != 1:
                sys.exit(f"model_sweep: the run at {vdd} V, {temp} C failed:\n{result.stdout}{result.stderr}")
            rows.append(points[0])
            print(f"  {vdd:.2f} V {temp:6.1f} C: code {points[0][2]}, access {points[0][4]} ns")

    # write the table
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    with open(OUT, "w", newline="") as handle:
        handle.write(f"# Typed out by scripts/model_sweep.py from {os.path.relpath(MODEL, ROOT)}: "
                     "edit the script, not this file.\n")
        handle.write(f"# parameters: {os.environ.get('MODEL_PARAMS') or 'the model defaults'}\n")
        writer = csv.writer(handle)
        writer.writerow(["vdd_v", "temp_c", "code", "cal_fail", "access_ns"])
        writer.writerows(rows)
    print(f"wrote {OUT}, {len(rows)} points")


if __name__ == "__main__":
    main()
