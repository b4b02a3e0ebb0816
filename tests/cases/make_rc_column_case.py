# ==============================================================================
# make_rc_column_case.py : writes extracted_column_rc.spice, a test case of the wiring command
# ==============================================================================
# Not an extraction: a regular netlist in the form of Magic's "rc" extraction, typed out by this script,
# with ladders whose transfer resistances have hand values (see the header it writes).
# Run from the project's root: python3 tests/cases/make_rc_column_case.py

from pathlib import Path

ROWS = 16
# (port or plate, trunk step a row, own branch) in ohm for each net
LADDERS = {"VSS": (1.0, 0.25, 10.0), "VDD": (0.5, 0.125, 8.0), "RBL": (0.75, 0.2, 20.0), "PULSE": (3.0, 1.5, 2.0)}


def ladder(net, held, nodes, name):
    """Resistors of a ladder: held -> trunk_0 -> trunk_1 ..., row i's node hanging off trunk_i."""
    port, step, branch = LADDERS[net]
    lines = [f"R{name}p {held} {net.lower() if net == 'RBL' else net}__t0 {port}"]
    trunk = lambda row: f"{net.lower() if net == 'RBL' else net}__t{row}"
    for row in range(ROWS):
        if row:
            lines.append(f"R{name}t{row} {trunk(row - 1)} {trunk(row)} {step}")
        lines.append(f"R{name}b{row} {trunk(row)} {nodes[row]} {branch}")
    return lines


def main():
    vss = [f"VSS__s{row}" for row in range(ROWS)]
    vdd = [f"VDD__s{row}" for row in range(ROWS)]
    rbl = [f"rbl__d{row}" for row in range(ROWS)]
    pulse = [f"PULSE__g{row}" for row in range(ROWS)]
    lines = ["* cim_column, extracted by Magic",
             "* Test case of the wiring command, written by tests/cases/make_rc_column_case.py in the form of Magic's",
             "* \"rc\" extraction (not an extraction). Each net is a ladder: port (or plate) R_p to trunk node 0, R_t",
             "* between trunk nodes i and i + 1, and R_b from trunk node i to row i's node. By hand, the transfer",
             "* resistance between rows i < j is R_p + i R_t, largest for rows 14 and 15: VSS 1.0 + 14 x 0.25 = 4.5,",
             "* VDD 0.5 + 14 x 0.125 = 2.25, RBL 0.75 + 14 x 0.2 = 3.55 ohm; PULSE to row i is R_p + i R_t + R_b,",
             "* 5.0 ohm to row 0 and 3.0 + 15 x 1.5 + 2.0 = 27.5 ohm to row 15.",
             ".subckt cim_column " + " ".join(f"X_{row}" for row in reversed(range(ROWS))) + " PULSE VOUT VDD VSS"]
    for row in range(ROWS):
        lines += [f"X{4 * row} {rbl[row]} rwl_{row} xrow_{row}_stack VSS sg13_lv_nmos w=0.3u l=0.24u",
                  f"X{4 * row + 1} xrow_{row}_stack xrow_{row}_q {vss[row]} VSS sg13_lv_nmos w=0.3u l=0.67u",
                  f"X{4 * row + 2} rwl_{row} xdriver_{row}_rwl_n {vdd[row]} VDD sg13_lv_pmos w=0.55u l=0.13u",
                  f"X{4 * row + 3} xdriver_{row}_rwl_n {pulse[row]} {vdd[row]} VDD sg13_lv_pmos w=0.5u l=0.13u"]
    lines.append(f"X{4 * ROWS} rbl__plate VSS cap_cmim l=10.54u w=5.77u")
    lines += ladder("VSS", "VSS", vss, "s") + ladder("VDD", "VDD", vdd, "d")
    lines += ladder("RBL", "rbl__plate", rbl, "r") + ladder("PULSE", "PULSE", pulse, "g")
    lines += ["Cw0 rbl__t0 VSS 2.0e-14", "Cw1 VOUT VSS 8.0e-15", "Cw2 rbl__t3 VOUT 3.0e-15",
              "Cw3 rbl__t5 wblb 7.0e-15", "Cw4 rbl__t7 wbl 4.0e-17"]
    lines += [f"Cw{5 + row} rwl_{row} VSS 6.9e-16" for row in range(ROWS)]
    lines.append(".ends cim_column")
    Path(__file__).with_name("extracted_column_rc.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
