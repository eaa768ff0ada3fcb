#!/usr/bin/env python3
"""Model sweep over supply"""

# Runs the real-number model in Icarus with the calibration logic inside it: reset, calibration,
# then a write and a read of word 3. Each argument is CORNER=FILE, a parameter file that the model
# bench wrote at that corner. The model is swept over the supply range at the temperature of the
# file's own point and writes one line a point to build/datasheet/model_sweep.csv (corner,
# supply, temperature, held code, fail flag, access time).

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


def reference_temperature(path):
    """temp_ref of a model parameter file."""
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0] == "temp_ref":
                return float(words[1])
    sys.exit(f"model_sweep: {path} has no temp_ref")


def main():
    corners = [argument.split("=", 1) for argument in sys.argv[1:]]
    if not corners or any(len(pair) != 2 or not os.path.isfile(pair[1]) for pair in corners):
        sys.exit("usage: model_sweep.py CORNER=PARAMETER_FILE ...")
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
    rows = []
    for corner, path in corners:
        temp = reference_temperature(path)
        print(f"{corner}: {path}, {temp:g} C")
        for vdd in SUPPLIES:
            result = subprocess.run(["vvp", "-n", binary, f"+vdd={vdd}", f"+temp={temp}",
                                     f"+model_params={path}"], capture_output=True, text=True)
            points = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("point ")]
            if result.returncode or len(points) != 1:
                sys.exit(f"model_sweep: the run at {corner}, {vdd} V failed:\n{result.stdout}{result.stderr}")
            rows.append([corner] + points[0])
            print(f"  {vdd:.2f} V: code {points[0][2]}, access {points[0][4]} ns")

    # write the table
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    with open(OUT, "w", newline="") as handle:
        handle.write(f"# Typed out by scripts/model_sweep.py from {os.path.relpath(MODEL, ROOT)}: "
                     "edit the script, not this file.\n")
        for corner, path in corners:
            handle.write(f"# {corner}: {path}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd_v", "temp_c", "code", "cal_fail", "access_ns"])
        writer.writerows(rows)
    print(f"wrote {OUT}, {len(rows)} points")


if __name__ == "__main__":
    main()
