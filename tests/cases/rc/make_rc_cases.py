#!/usr/bin/env python3
"""RC netlist test cases"""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
NFET = "sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15"
PFET = "sky130_fd_pr__pfet_01v8 w=1 l=0.5"
MIM = "sky130_fd_pr__cap_mim_m3_1 w=10 l=10"


def write(name, lines):
    path = os.path.join(HERE, name)
    with open(path, "w") as handle:
        handle.write(f"* {name}, written by make_rc_cases.py\n")
        handle.write("\n".join(lines) + "\n")
    print(f"make_rc_cases: wrote {name}")


def ladder():
    """Port a, then four 10 ohm sections, each ending on one MIM top plate to vss."""
    lines = [".subckt ladder a b vss"]
    previous = "a"
    for section in range(1, 5):
        node = f"a__n{section}"
        lines.append(f"Rw{section} {previous} {node} 10")
        lines.append(f"X{section} {node} vss__t{section} {MIM}")
        previous = node

    # b: 10 ohm, then two 20 ohm in parallel, then one source pin; a 5 ohm pin and a 10 ohm pin
    # listed in that order, and the same pair the other way round on the second gate
    lines += [
        "Rb1 b b__n1 10",
        "Rb2 b__n1 b__n2 20",
        "Rb3 b__n1 b__n2 20",
        f"X10 vss__t10 g1 b__n2 vss__t11 {NFET}",
        "Rb4 b b__n3 5",
        "Rb5 b b__n4 10",
        f"X11 b__n3 g2 vss__t12 vss__t13 {NFET}",
        f"X12 b__n4 g2 vss__t14 vss__t15 {NFET}",
        "Rb6 b b__n5 10",
        "Rb7 b b__n6 5",
        f"X13 b__n5 g3 vss__t16 vss__t17 {NFET}",
        f"X14 b__n6 g3 vss__t18 vss__t19 {NFET}",
        "Cw1 a__n4 vss 1e-15",
        ".ends ladder",
    ]
    return lines


def driven():
    """Internal net x: a pfet drain drives 30 ohm to a MIM top plate and, through 4 ohm, a gate."""
    return [
        ".subckt driven vdd vss bias",
        f"X1 x__d1 bias vdd__t1 vdd__t2 {PFET}",
        "Rw1 x__d1 x__n1 30",
        f"X2 x__n1 vss__t3 {MIM}",
        "Rw2 x__d1 x__n2 4",
        f"X3 vss__t4 x__n2 vss__t5 vss__t6 {NFET}",
        f"X4 x__n3 x__n4 x__n5 x__n6 {NFET}",
        ".ends driven",
    ]


def main():
    write("ladder.spice", ladder())
    write("driven.spice", driven())
    garbled = ladder()
    garbled[3] = "Rw2 a__n1 a__n2 ten"
    write("garbled.spice", garbled)
    unknown = ladder()
    unknown.insert(3, "L1 a__n1 a__n2 1n")
    write("unknown_line.spice", unknown)
    open_pin = ladder()
    open_pin.insert(-1, f"X20 a__far vss__t20 {MIM}")
    write("open_pin.spice", open_pin)
    write("no_ends.spice", ladder()[:-1])


if __name__ == "__main__":
    main()
