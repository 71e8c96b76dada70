import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "woosa_search.sv"
SMOKE_BENCH = ROOT / "tests" / "cases" / "search_smoke_tb.sv"
COSIM_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SNIPPET = ROOT / "benches" / "search_cosim.inc"
TOP_VVP = "build/woosa_search_top.vvp"

PERIOD = 32e-9
T_START = 38 * PERIOD + 16e-9

# cal_clk cycles from the start of the first comparison
COSIM_TIMES = {
    "t_clk_en_fall": 0,
    "t_int_rst_rise": 0,
    "t_int_rst_fall": 4,
    "t_int_chop_rise": 8,
    "t_int_swap_rise": 68,
    "t_int_en_fall": 132,
    "t_cmp_clk_rise": 132,
    "t_cmp_clk_fall": 136,
    "t_next_rise": 136,
    "t_sel24_fall": 0,
    "t_cala24_rise": 0,
    "t_calb54_rise": 0,
    "t_calb24_rise": 68,
    "t_cala54_rise": 68,
    "t_cala25_rise": 136,
}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, cwd, timeout):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def figures(text):
    values = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        try:
            values[name] = float(number)
        except ValueError:
            values[name] = math.nan
    return values


def smoke_failures(rtl, folder):
    vvp = folder / "smoke.vvp"
    build = run([tool("iverilog"), "-g2012", "-Wall", "-o", str(vvp), str(rtl), str(SMOKE_BENCH)],
                folder, 120)
    assert build.returncode == 0, build.stderr
    assert build.stderr.strip() == "", build.stderr
    result = run([tool("vvp"), "-n", str(vvp)], folder, 600)
    assert result.returncode == 0, result.stderr
    counts = re.findall(r"(?m)^smoke failures = (\S+)$", result.stdout)
    assert len(counts) == 1, result.stdout[-3000:]
    assert counts[0].isdigit(), result.stdout[-3000:]
    return int(counts[0]), result.stdout


def test_smoke_bench(tmp_path):
    failures, log = smoke_failures(RTL, tmp_path)
    assert failures == 0, log[-4000:]
    assert re.search(r"(?m)^small comparisons = 12$", log), log[-2000:]


def test_smoke_bench_catches_a_long_phase(tmp_path):
    phase2 = "localparam logic [7:0] PHASE2     = 8'd68;"
    failures, log = smoke_failures(broken_copy(tmp_path, phase2, phase2.replace("68", "69")), tmp_path)
    assert failures > 0, log[-2000:]


def broken_copy(tmp_path, original, replacement):
    source = RTL.read_text()
    assert source.count(original) == 1
    broken = tmp_path / "woosa_search.sv"
    broken.write_text(source.replace(original, replacement))
    return broken


def test_smoke_bench_catches_a_skipped_wait(tmp_path):
    broken = broken_copy(tmp_path, "if (wait_count == LAST_WAIT) begin", "if (1'b1) begin")
    failures, log = smoke_failures(broken, tmp_path)
    assert failures > 0, log[-2000:]


def test_smoke_bench_catches_a_selected_candidate_on_a_line(tmp_path):
    broken = broken_copy(tmp_path, "                sel_next[FIRST_POSITION * 6 +: 6] = 6'b0;\n", "")
    failures, log = smoke_failures(broken, tmp_path)
    assert failures > 0, log[-2000:]
    assert "selected while on a calibration line" in log, log[-2000:]


def test_yosys_synthesis(tmp_path):
    log = tmp_path / "yosys.log"
    result = run([tool("yosys"), "-l", str(log), "-p",
                  f"read_verilog -sv {RTL}; synth -top woosa_search; stat"], tmp_path, 600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    text = log.read_text()
    assert "ERROR" not in text
    statistics = text[text.rindex("Printing statistics"):]
    flops = sum(int(count) for count, _ in re.findall(r"(?m)^\s+(\d+)\s+\$_(S?DFF\w*)_\s*$",
                                                     statistics))
    # every output is a register
    assert flops >= 54 + 2 * 55 + 7, statistics[-3000:]


def test_snippet_matches_generator(tmp_path):
    fresh = tmp_path / "search_cosim.inc"
    result = run([sys.executable, str(ROOT / "rtl" / "make_cosim_inc.py"), str(fresh)], ROOT, 60)
    assert result.returncode == 0, result.stderr
    assert fresh.read_text() == SNIPPET.read_text()


def test_cosim_deck(tmp_path):
    build = run([tool("make"), "-f", "rtl/rtl.mk", TOP_VVP], ROOT, 120)
    assert build.returncode == 0, build.stdout + build.stderr

    # ngspice lowers the case of a sim_args path, so the design is linked into the run folder
    deck = COSIM_DECK.read_text()
    assert f"$ROOT/{TOP_VVP}" in deck
    (tmp_path / "cosim.vvp").symlink_to(ROOT / TOP_VVP)
    deck = deck.replace(f"$ROOT/{TOP_VVP}", "./cosim.vvp").replace("$ROOT", str(ROOT))
    (tmp_path / "cosim_smoke.sp").write_text(deck)

    result = run([tool("ngspice"), "-b", "cosim_smoke.sp"], tmp_path, 600)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text[-3000:]
    trouble = [line for line in text.splitlines()
               if re.search(r"(?i)\berror\b|failed|mismatched|unable to open", line)]
    assert not trouble, "\n".join(trouble[:20])

    values = figures(text)
    for name, cycles in COSIM_TIMES.items():
        assert name in values, f"{name} is missing"
        assert abs(values[name] - T_START - cycles * PERIOD) < PERIOD, (name, values[name])
    assert values["sel0_min"] > 0.9 * 1.8
    assert values["sel25_max"] < 0.1 * 1.8
    assert values["cal_done_max"] < 0.1 * 1.8
    assert values.get("cosim_failures") == 0
