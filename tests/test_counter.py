import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.counter_timing import ToolError, parse_paths
from benches.logic_cases import edges_in

ROOT = Path(__file__).resolve().parents[1]

# Windows of the gate in cnt_clk periods, short ones and ones that carry into the top segment and
# wrap. The gate moves on the falling edge, so the rising edges it covers are known exactly.
WINDOWS = (1, 2, 3, 4, 5, 7, 16, 63, 64, 65, 177, 1023, 1024, 1419, 4095, 4096, 4100)

BENCH = """
`timescale 1ps/1ps
module bench;
    logic clk = 0, por_n = 0, gate = 0, busy;
    logic [11:0] count, held;
    int rises = 0, idle_changes = 0;
    int windows [COUNT] = '{WINDOWS};
    seiq_counter counter (.cnt_clk(clk), .por_n(por_n), .gate(gate), .busy(busy), .count(count));
    always #600 clk = ~clk;
    always @(posedge busy) rises++;
    always @(negedge clk) begin
        if (por_n && !busy && count !== held) idle_changes++;
        held = count;
    end
    initial begin
        repeat (4) @(negedge clk);
        por_n = 1;
        repeat (4) @(negedge clk);
        held = count;
        for (int k = 0; k < COUNT; k++) begin
            gate = 1;
            repeat (windows[k]) @(negedge clk);
            gate = 0;
            wait (busy);
            wait (!busy);
            repeat (2) @(negedge clk);
            $display("window %0d count %0d rises %0d idle_changes %0d", windows[k], count, rises, idle_changes);
        end
        $finish;
    end
endmodule
"""


def run_bench(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is needed"
    bench = tmp_path / "bench.sv"
    bench.write_text(BENCH.replace("WINDOWS", ", ".join(str(w) for w in WINDOWS))
                     .replace("COUNT", str(len(WINDOWS))))
    binary = tmp_path / "bench.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(binary), str(bench), str(ROOT / "rtl" / "seiq_counter.sv"),
                    str(ROOT / "rtl" / "seiq_sync.sv")], check=True)
    output = subprocess.run([vvp, "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    return [tuple(int(v) for v in m) for m in
            re.findall(r"window (\d+) count (\d+) rises (\d+) idle_changes (\d+)", output)]


def test_counter_reads_each_window_whole_once_busy_falls(tmp_path):
    rows = run_bench(tmp_path)
    assert [row[0] for row in rows] == list(WINDOWS)
    for k, (window, count, rises, idle_changes) in enumerate(rows):
        assert count == window % 4096, f"window of {window} edges read {count}"
        assert rises == k + 1
        assert idle_changes == 0


def test_edges_on_a_window_end_are_either_count():
    assert edges_in([5, 10, 15, 20, 25], 10, 20) == (1, 2)
    assert edges_in([5, 12, 15, 18, 25], 10, 20) == (3, 0)


REPORT = """Startpoint: _1_ (rising edge-triggered flip-flop clocked by cnt_clk)
Endpoint: _2_ (rising edge-triggered flip-flop clocked by cnt_clk)
Path Group: cnt_clk
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock cnt_clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   0.000    0.000 ^ _1_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.826    0.826 v _1_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.357    1.183 v _3_/X (sky130_fd_sc_hd__and3_1)
   0.000    1.183 v _2_/D (sky130_fd_sc_hd__dfrtp_1)
            1.183   data arrival time

   1.905    1.905   clock cnt_clk (rise edge)
            1.905 ^ _2_/CLK (sky130_fd_sc_hd__dfrtp_1)
  -0.290    1.615   library setup time
            1.615   data required time
-----------------------------------------------------------
            0.432   slack (MET)
"""


def test_report_path_is_read_with_its_cells():
    path = parse_paths(REPORT)["setup"]
    assert path == {"slack": 0.432, "arrival": 1.183, "required": 1.615, "cells": ["dfrtp_1", "and3_1", "dfrtp_1"]}


def test_report_with_an_unknown_group_is_refused():
    with pytest.raises(ToolError):
        parse_paths(REPORT.replace("Path Group: cnt_clk", "Path Group: ref_clk"))
    with pytest.raises(ToolError):
        parse_paths(REPORT.replace("slack (MET)", "slack"))
