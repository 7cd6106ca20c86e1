#!/usr/bin/env python3
"""Static timing of azorx_logic on the kit's slow and fast standard-cell libraries."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "azorx_logic"
LIBRARY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
MAPPING_LIBRARY = "slow"

# ring rates, GHz
RING_TARGET = 2.5
RING_TOP = 4.398          # the model bench's ring_top at fast_cold, the highest of the five corners
RING_SPREAD = 0.01        # the ring may run this much above its rate
REF_PERIOD = 6.4          # ns, 156.25 MHz

CLOCKS = ("clk_word", "clk_out", "clk_ref")


def ring_periods(ring_ghz):
    fastest = ring_ghz * (1.0 + RING_SPREAD)
    return {"clk_word": 8.0 / fastest, "clk_out": 16.0 / fastest, "clk_ref": REF_PERIOD}


# In BAND, and in RESET and FAIL, the ring may run up to ring_top. The
# sequencer then keeps loops_run and the integral path's enable low, and every
# clk_word register of the blocks below holds its value or sits at a
# constant, so it neither launches nor takes anything that matters until the
# ring is back at its target. Those registers are timed in the lock mode
# only. The exceptions keep working in BAND: the integral code and its load
# echo, the quiet flag and the FIFO's read pointer synchroniser. The codes
# kept beside int_code for its steps count as held, because in BAND they
# change only on a load, whose code and strobe stand still for several
# clk_ref cycles, and they are read only on a step.
HELD_BLOCKS = {
    "integral": ("integral/int_code*", "integral/load_done*"),
    "dc_restore": ("dc_restore/quiet*",),
    "prbs": (),
    "output_gearbox": ("output_gearbox/read_pointer_sync/*",),
}

MODES = {
    "band": {"periods": ring_periods(RING_TOP), "held": HELD_BLOCKS},
    "lock": {"periods": ring_periods(RING_TARGET), "held": None},
}

UNCERTAINTY_SETUP = 0.10  # ns, stands in for the clock tree's skew and the ring's jitter
UNCERTAINTY_HOLD = 0.05


def synthesis_script(sources, liberty, netlist, constraints, period_ps):
    dont_use = " ".join(f"-dont_use {cell}" for cell in
                        ("sg13g2_sighold", "sg13g2_*lgcp*", "sg13g2_dlygate*", "sg13g2_antennanp"))
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang --keep-hierarchy {' '.join(str(path) for path in sources)} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        # The hierarchy is kept, so the reports name every register by its
        # instance, and opt -full would merge a loop's parallel adders back
        # behind its mux.
        f"synth -top {TOP} -noshare -run begin:fine",
        "opt -fast",
        "memory_map",
        "opt",
        "techmap -map +/techmap.v -map +/choices/kogge-stone.v",
        "opt -fast",
        # name every flop after the register it holds, before mapping puts
        # inverters between some flops and their registers' wires
        "rename -wire -suffix _reg t:$_*DFF*",
        f"dfflibmap -liberty {liberty}",
        # a structural mapping keeps the prefix adders that ABC's rewriting turns into ripple chains
        f"abc -liberty {liberty} -constr {constraints} -D {period_ps} {dont_use} "
        f"-script +strash;&get,-n;&nf,-D,{period_ps};&put;buffer;upsize,-D,{period_ps};dnsize,-D,{period_ps};stime,-p",
        "opt_clean -purge",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "insbuf -buf sg13g2_buf_1 A X",
        "opt_clean -purge",
        "check -assert",
        f"tee -q -o {netlist.with_suffix('.stat')} stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
    ]) + "\n"


def sta_script(liberty, netlist, mode):
    periods = MODES[mode]["periods"]
    lines = [
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        "",
        "# ideal clocks, no tree yet",
    ]
    for clock in CLOCKS:
        lines.append(f"create_clock -name {clock} -period {periods[clock]:.4f} [get_ports {clock}]")
    lines += [
        "set_clock_groups -asynchronous -group clk_word -group clk_out -group clk_ref",
        f"set_clock_uncertainty -setup {UNCERTAINTY_SETUP} [all_clocks]",
        f"set_clock_uncertainty -hold {UNCERTAINTY_HOLD} [all_clocks]",
        "set_timing_derate -late 1.05",
        "set_timing_derate -early 0.95",
        "",
        "# The reset nets have no buffer tree yet either, so recovery and removal wait for the flow.",
        "set sta_recovery_removal_checks_enabled 0",
        "",
        "# the words, launched by the banks on clk_word's rising edge and taken on its falling edge",
        "set words [get_ports {data_word* edge_word*}]",
        "set_input_delay -clock clk_word -max 0.5 $words",
        "set_input_delay -clock clk_word -min 0.15 $words",
        "",
        "# register port: the host launches and takes on clk_ref with a third of the period outside",
        "set host_inputs [get_ports {reg_addr* reg_wdata* reg_we}]",
        f"set_input_delay -clock clk_ref -max {REF_PERIOD / 3:.3f} $host_inputs",
        "set_input_delay -clock clk_ref -min 0.2 $host_inputs",
        f"set_output_delay -clock clk_ref -max {REF_PERIOD / 3:.3f} [get_ports {{reg_rdata*}}]",
        "set_output_delay -clock clk_ref -min 0.0 [get_ports {reg_rdata*}]",
        "",
        "# output word, taken on clk_out's rising edge",
        "set word_outputs [get_ports {rx_word* rx_valid}]",
        "set_output_delay -clock clk_out -max 1.0 $word_outputs",
        "set_output_delay -clock clk_out -min 0.0 $word_outputs",
        "",
        "set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]",
        "set_load 0.005 [all_outputs]",
        "",
        "# rst_n and los enter through synchronisers, and the codes drive DACs with no clock",
        "set_false_path -from [get_ports {rst_n los}]",
        "set_false_path -to [get_ports {band* int_code* dac_code* los_assert_code* los_deassert_code*}]",
    ]
    if MODES[mode]["held"]:
        lines += ["", "# loops held while the ring may run fast", "set held {}", "set kept 0"]
        for block, exceptions in MODES[mode]["held"].items():
            lines.append(f"set kept_{block} 0")
            lines.append(f"set held_{block} 0")
        lines.append("foreach cell [all_registers -clock clk_word -cells] {")
        lines.append("  set name [get_full_name $cell]")
        for block, exceptions in MODES[mode]["held"].items():
            lines.append(f"  if {{[string match {{{block}/*}} $name]}} {{")
            for pattern in exceptions:
                lines.append(f"    if {{[string match {{{pattern}}} $name]}} {{ incr kept_{block}; continue }}")
            lines.append("    lappend held $cell")
            lines.append(f"    incr held_{block}")
            lines.append("    continue")
            lines.append("  }")
        lines.append("  incr kept")
        lines.append("}")
        lines.append("set_false_path -from $held")
        lines.append("set_false_path -to $held")
        counts = " ".join(f"{block} $held_{block} $kept_{block}" for block in MODES[mode]["held"])
        lines.append(f"puts \"held = [llength $held], working = $kept, held and kept by block: {counts}\"")
    lines += [
        "",
        "puts \"== setup\"",
        "report_checks -path_delay max -group_path_count 1 -format full -digits 3",
        "puts \"== hold\"",
        "report_checks -path_delay min -group_path_count 1 -format full -digits 3",
        "puts \"== end\"",
    ]
    return "\n".join(lines) + "\n"


PATH_START = re.compile(r"^Startpoint:\s*(\S+)")
PATH_END = re.compile(r"^Endpoint:\s*(\S+)")
PATH_GROUP = re.compile(r"^Path Group:\s*(\S+)")
PATH_TYPE = re.compile(r"^Path Type:\s*(max|min)")
PATH_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)")


def register_name(pin):
    """The register behind a start or end point, without the cell suffix."""
    name = pin.replace("\\", "")
    name = re.sub(r"/[A-Z_]+$", "", name)
    return re.sub(r"_reg$", "", name)


def parse_report(text):
    """Worst path of each path group from OpenSTA's full reports.

    Returns {(check, group): {"slack", "start", "end"}} with check "setup" or
    "hold". Raises ValueError on a report that does not parse.
    """
    if "== setup" not in text or "== hold" not in text or "== end" not in text:
        raise ValueError("the report lacks its setup, hold or end marker")
    paths = {}
    check = None
    current = {}
    for line in text.splitlines():
        if line.startswith("== "):
            check = line[3:].strip()
            current = {}
            continue
        for key, pattern in (("start", PATH_START), ("end", PATH_END), ("group", PATH_GROUP), ("type", PATH_TYPE)):
            found = pattern.match(line)
            if found:
                current[key] = found.group(1)
        found = PATH_SLACK.match(line)
        if found:
            missing = {"start", "end", "group", "type"} - current.keys()
            if missing or check not in ("setup", "hold"):
                raise ValueError(f"a slack line without its path's {', '.join(sorted(missing)) or 'check'}")
            if (current["type"] == "max") != (check == "setup"):
                raise ValueError(f"a {current['type']} path in the {check} report")
            key = (check, current["group"])
            if key in paths:
                raise ValueError(f"two worst paths for {check} of {current['group']}")
            paths[key] = {"slack": float(found.group(1)), "violated": found.group(2) == "VIOLATED",
                          "start": register_name(current["start"]), "end": register_name(current["end"])}
            current = {}
    if not paths:
        raise ValueError("no path in the report")
    return paths


def run(command, log, env=None):
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def synthesise(run_dir, rtl, liberty):
    listing = Path(rtl) / "files.f"
    sources = [Path(rtl) / line.strip() for line in listing.read_text().splitlines() if line.strip()]
    netlist = run_dir / "netlist.v"
    constraints = run_dir / "abc.constr"
    constraints.write_text("set_driving_cell sg13g2_buf_4\nset_load 6\n")
    # a delay target below every period, so that ABC maps for speed throughout
    period_ps = 400
    script = run_dir / "synth.ys"
    script.write_text(synthesis_script(sources, liberty, netlist, constraints, period_ps))
    # abc can hang with a long TMPDIR or no TERM
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    run(["yosys", "-q", "-l", str(run_dir / "synth.log"), "-s", str(script)], run_dir / "synth.out", env)
    if not netlist.exists():
        raise RuntimeError("yosys wrote no netlist")
    if re.search(r"\$_DLATCH|sg13g2_dl", netlist.read_text()):
        raise RuntimeError("the netlist holds a latch")
    found = re.findall(r"^\s*(\d+)\s+\S+\s+cells\s*$", netlist.with_suffix(".stat").read_text(), re.MULTILINE)
    if not found:
        raise RuntimeError("no cell count in the statistics")
    return netlist, int(found[-1])


def time_netlist(run_dir, netlist, library, liberty, mode):
    script = run_dir / f"sta_{library}_{mode}.tcl"
    script.write_text(sta_script(liberty, netlist, mode))
    report = run(["sta", "-no_init", "-exit", str(script)], run_dir / f"sta_{library}_{mode}.log")
    if re.search(r"^(Error|\[ERROR)", report, re.MULTILINE):
        raise RuntimeError(f"OpenSTA reported an error, see {run_dir / f'sta_{library}_{mode}.log'}")
    if re.search(r"^Warning( \d+)?: .*(not found|no pins|case analysis)", report, re.MULTILINE):
        raise RuntimeError(f"a constraint found no object, see {run_dir / f'sta_{library}_{mode}.log'}")
    if MODES[mode]["held"]:
        held = re.search(r"^held = (\d+), working = (\d+), held and kept by block: (.*)$", report, re.MULTILINE)
        if not held:
            raise RuntimeError(f"no count of held registers, see {run_dir / f'sta_{library}_{mode}.log'}")
        fields = held.group(3).split()
        counts = {fields[n]: (int(fields[n + 1]), int(fields[n + 2])) for n in range(0, len(fields), 3)}
        for block, exceptions in MODES[mode]["held"].items():
            held_count, kept_count = counts.get(block, (0, 0))
            if held_count == 0:
                raise RuntimeError(f"no register of {block} found to hold")
            if exceptions and kept_count == 0:
                raise RuntimeError(f"no register of {block} matched {', '.join(exceptions)}")
        if int(held.group(1)) == 0 or int(held.group(2)) == 0:
            raise RuntimeError("no held or no working clk_word register found")
    paths = parse_report(report)
    for clock in CLOCKS:
        for check in ("setup", "hold"):
            if (check, clock) not in paths:
                raise ValueError(f"no {check} path for {clock} at {library} in {mode} mode")
    return paths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default=ROOT / "build" / "timing")
    parser.add_argument("--rtl", default=RTL, help="RTL folder holding files.f")
    args = parser.parse_args()
    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("yosys", "sta"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} not found")
        liberties = {}
        for library, name in LIBRARIES.items():
            liberties[library] = LIBRARY_DIR / name
            if not liberties[library].is_file():
                raise RuntimeError(f"library {liberties[library]} not found")
        netlist, cells = synthesise(run_dir, args.rtl, liberties[MAPPING_LIBRARY])
        print(f"timing_cells = {cells}  (mapped on the {MAPPING_LIBRARY} library)")
        violations = 0
        for library in LIBRARIES:
            for mode in MODES:
                paths = time_netlist(run_dir, netlist, library, liberties[library], mode)
                periods = MODES[mode]["periods"]
                for clock in CLOCKS:
                    for check in ("setup", "hold"):
                        path = paths[(check, clock)]
                        violations += path["slack"] < 0
                        print(f"{library:4s} {mode:4s} {clock:8s} {periods[clock]:6.3f} ns  {check:5s} "
                              f"slack {path['slack']:7.3f} ns  {path['start']} -> {path['end']}")
                for (check, group), path in sorted(paths.items()):
                    if group not in CLOCKS:
                        violations += path["slack"] < 0
                        print(f"{library:4s} {mode:4s} {group:8s}           {check:5s} "
                              f"slack {path['slack']:7.3f} ns  {path['start']} -> {path['end']}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"timing failed: {error}", file=sys.stderr)
        return 1
    print(f"timing_violations = {violations}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
