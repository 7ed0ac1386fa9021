"""Write the long-segment fault patches of signoff/dac8.toml from this tree's sources.

    python tests/faults/long_segment.py
    python tests/faults/long_segment.py --segment 8 --out FILE

Each patch draws main segment 0 longer than its neighbours. long_main_segment_layout.patch changes
the layout alone, for the fault that lvs must catch. long_main_segment.patch (10 % long) and
short_main_segment.patch (at 30 % of its length) change the netlist generator and the layout alike, so
that the extraction matches its schematic and the rows simulate the longer segment. Run it again
whenever layout/main_string.tcl or prista/cells.py changes. With --segment it writes only the
10 % patch of netlist and layout for another segment, for a run that is recorded, not planted.
"""

import argparse
import difflib
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]
FAULTS = ROOT / "tests" / "faults"
LAYOUT = "layout/main_string.tcl"
CELLS = "prista/cells.py"


def replaced(text, old, new):
    if text.count(old) != 1:
        raise SystemExit(f"long_segment: the text to patch is not found once: {old.splitlines()[0]!r}")
    return text.replace(old, new)


def short_layout(text, factor, segment=0):
    """main_string.tcl with one segment's body cut back to factor of its length."""
    old = """    set array [dict get [resistor_array main_string $device $w $l $columns $rows] cell]
"""
    return replaced(text, old, old + f"""\
    load $array
    # deliberate test bug: a head painted over the top of segment {segment}'s body cuts it back to
    # {factor:g} of its length; Magic leaves 0.08 um of body under the painted band's lower edge,
    # so the band is that much taller than the cut
    set cut [expr {{round({1 - factor:g} * $l / 0.01) * 0.01}}]
    set r [expr {{{segment} / ($segments / $rows)}}]
    set j [expr {{{segment} % ($segments / $rows)}}]
    set c [expr {{$r % 2 == 0 ? 1 + $j : $columns - 2 - $j}}]
    set x [expr {{($c - ($columns - 1) / 2.0) * $column_pitch}}]
    set y [expr {{($r - ($rows - 1) / 2.0) * $row_pitch + $l / 2.0}}]
    rect xpc [expr {{$x - $w / 2.0}}] [expr {{$y - $cut - 0.08}}] [expr {{$x + $w / 2.0}}] $y
    load main_string
    select clear
""")


def layout(text, factor, segment=0):
    """main_string.tcl with every body of the array drawn long and all but one segment's cut back."""
    old = "    set l [dict get $sizes l]\n"
    text = replaced(text, old, old + f"""\
    # deliberate test bug: main segment {segment} drawn {factor:g} times its length; every body of
    # the array is drawn that long, and each but segment {segment}'s is cut back below
    set long [expr {{round({factor - 1:g} * $l / 0.01) * 0.01}}]
    set l [expr {{$l + $long}}]
""")
    old = """    set array [dict get [resistor_array main_string $device $w $l $columns $rows] cell]
"""
    return replaced(text, old, old + f"""\
    load $array
    # deliberate test bug: a head painted over the top of each body but segment {segment}'s cuts it
    # back to the drawn length; Magic leaves 0.08 um of body under the painted band's lower
    # edge, so the band is that much taller than the cut
    set long_row [expr {{{segment} / ($segments / $rows)}}]
    set long_place [expr {{{segment} % ($segments / $rows)}}]
    set long_column [expr {{$long_row % 2 == 0 ? 1 + $long_place : $columns - 2 - $long_place}}]
""" + """\
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {$r == $long_row && $c == $long_column} continue
            set x [expr {($c - ($columns - 1) / 2.0) * $column_pitch}]
            set y [expr {($r - ($rows - 1) / 2.0) * $row_pitch + $l / 2.0}]
            rect xpc [expr {$x - $w / 2.0}] [expr {$y - $long - 0.08}] [expr {$x + $w / 2.0}] $y
        }
    }
    load main_string
    select clear
""")


def netlist(text, factor, segment=0):
    """cells.py with one segment of the main string drawn factor times its length."""
    old = "        cell.add(unit(p=high, n=low, b=cell.vss), name=f\"rs{index}\")\n"
    return replaced(text, old, f"""\
        # deliberate test bug: segment rs{segment} drawn {factor:g} times its length, as the layout draws it
        part = resistor(sky.Sky130PrecResParams(l=round({factor:g} * length, 2))) if index == {segment} else unit
        cell.add(part(p=high, n=low, b=cell.vss), name=f"rs{{index}}")
""")


def diff(path, change, factor, segment=0):
    before = (ROOT / path).read_text()
    after = change(before, factor, segment)
    return "".join(difflib.unified_diff(before.splitlines(True), after.splitlines(True), f"a/{path}", f"b/{path}"))


def write(path, lines, parts, factor, segment=0):
    text = "\n".join(lines) + "\n\n" + "".join(diff(name, change, factor, segment) for name, change in parts)
    pathlib.Path(path).write_text(text)
    print(path)


def main():
    parser = argparse.ArgumentParser(prog="python tests/faults/long_segment.py")
    parser.add_argument("--segment", type=int, help="write only the 10 % patch for this segment, into --out")
    parser.add_argument("--out")
    args = parser.parse_args()
    if (args.segment is None) != (args.out is None):
        parser.error("--segment and --out go together")
    if args.segment is not None:
        write(args.out, [f"deliberate test bug: main segment {args.segment} of main_string drawn 10 % long in the "
                         "netlist and the layout, for a recorded run"], [(CELLS, netlist), (LAYOUT, layout)],
              1.1, args.segment)
        return
    generated = "generated by tests/faults/long_segment.py; do not edit"
    write(FAULTS / "long_main_segment_layout.patch",
          ["deliberate test bug: main segment 0 of main_string drawn 10 % long in the layout alone,",
           "for the fault long_main_segment_lvs of signoff/dac8.toml", generated],
          [(LAYOUT, layout)], 1.1)
    write(FAULTS / "long_main_segment.patch",
          ["deliberate test bug: main segment 0 of main_string drawn 10 % long in the netlist and the",
           "layout, for the faults long_main_segment_dnl and long_main_segment_inl of signoff/dac8.toml",
           generated],
          [(CELLS, netlist), (LAYOUT, layout)], 1.1)
    write(FAULTS / "short_main_segment.patch",
          ["deliberate test bug: main segment 0 of main_string drawn at 30 % of its length in the",
           "netlist and the layout, for the fault short_main_segment_dnl of signoff/dac8.toml", generated],
          [(CELLS, netlist), (LAYOUT, short_layout)], 0.3)


if __name__ == "__main__":
    main()
