#!/usr/bin/env python3
"""Applies each survivor of the layout library's mutant draw (seed 20261225)
to a copy of the tree and runs the layout tests on it."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# file, line today, original text, mutant text (the draw numbered the lines
# of older copies, so most of these have moved since)
SURVIVORS = [
    ("layout/lib/rows.tcl", 310, "if {$net eq $rail} {", "if {!($net eq $rail)} {"),
    ("layout/lib/devices.tcl", 49, "$gate_box 2]) / 2.0}]", "$gate_box 2]) * 2.0}]"),
    ("layout/lib/rows.tcl", 63, "$left_b == 0}", "$left_b == 1}"),
    ("layout/lib/rows.tcl", 64, 'if {$want eq "a"} {', 'if {!($want eq "a")} {'),
    ("layout/lib/devices.tcl", 69, "$y - $ay0", "$y + $ay0"),
    ("layout/lib/rows.tcl", 183, 'if {$previous ne ""', 'if {$previous eq ""'),
    ("layout/lib/rings.tcl", 27, "[expr {$x0 + $w}] [expr {$y1 + $w}]", "[expr {$x0 - $w}] [expr {$y1 + $w}]"),
    ("layout/lib/rows.tcl", 74, "[lindex $order 0]", "[lindex $order -1]"),
    ("layout/lib/rows.tcl", 257, "if {$net eq [dict get $row rail]} continue",
     "if {!($net eq [dict get $row rail])} continue"),
    ("layout/lib/rows.tcl", 378, "return [list m3 [dict get $spines $net] [snap $y]]", 'return ""'),
    ("layout/lib/rows.tcl", 160, "return $row", 'return ""'),
    ("layout/lib/rings.tcl", 28, "[expr {$x1 - $w}] [expr {$y0 - $w}]", "[expr {$x1 - $w}] [expr {$y0 + $w}]"),
    ("layout/lib/rows.tcl", 386, "return [list m2 [dict get $terminal x] $y]", 'return ""'),
    ("layout/lib/netlist.tcl", 40, "== 0} {", "== -1} {"),
]

TESTS = ["layout.test", "layout_rows.test", "layout_shapes.test"]

RUNNER = """package require tcltest 2.5
namespace import ::tcltest::*
set ::root [pwd]
lappend auto_path [file join $::root nersize]
configure -verbose {}
source tests/magic_stubs.tcl
foreach file $argv {source [file join tests $file]}
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
"""


def copy_tree(target):
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for part in ("layout", "nersize", "tests"):
        shutil.copytree(ROOT / part, target / part)
    # the reader test reads comparator_h's exported netlist
    netlist = ROOT / "build" / "netlist" / "comparator_h.spice"
    if not netlist.exists():
        sys.exit(f"error: {netlist} is missing, run make netlist first")
    (target / "build" / "netlist").mkdir(parents=True)
    shutil.copy(netlist, target / "build" / "netlist")
    (target / "runner.tcl").write_text(RUNNER)


def run_tests(folder):
    result = subprocess.run(["tclsh", "runner.tcl", *TESTS], cwd=folder,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def mutate(folder, path, line, original, mutant):
    target = folder / path
    lines = target.read_text().split("\n")
    if lines[line - 1].count(original) != 1:
        sys.exit(f"error: {path}:{line} does not hold '{original}' once")
    lines[line - 1] = lines[line - 1].replace(original, mutant)
    target.write_text("\n".join(lines))


def main():
    work = ROOT / "build" / "mutants" / "layout"
    base = work / "original"
    copy_tree(base)
    code, output = run_tests(base)
    if code != 0:
        sys.exit("error: the layout tests fail on the unchanged copy\n" + output)

    alive = []
    broken = []
    for index, (path, line, original, mutant) in enumerate(SURVIVORS, 1):
        folder = work / f"mutant{index:02d}"
        copy_tree(folder)
        mutate(folder, path, line, original, mutant)
        code, output = run_tests(folder)
        failed = sorted({word for row in output.splitlines()
                         if row.startswith("==== ") and row.endswith(" FAILED")
                         for word in [row.split()[1]]})
        # a copy that stops without a failed case is no kill
        if code != 0 and not failed:
            broken.append(f"{Path(path).name}:{line}")
            print(f"{Path(path).name}:{line}  error   the tests stopped without a failed case\n{output}")
            continue
        verdict = "killed" if code != 0 else "alive"
        print(f"{Path(path).name}:{line}  {verdict:6}  {', '.join(failed)}")
        if code == 0:
            alive.append(f"{Path(path).name}:{line}")
    killed = len(SURVIVORS) - len(alive) - len(broken)
    print(f"{killed} of {len(SURVIVORS)} killed")
    if alive:
        print("alive: " + " ".join(alive))
    if broken:
        sys.exit("error: undecided: " + " ".join(broken))


if __name__ == "__main__":
    main()
