"""Writes kit_reference__tt_025C_1v80.lib beside it: the flat tables of the mapped-design tests
with a dfxtp_1 of flat clock-to-Q, setup and hold tables, so that a register-to-register path in
OpenSTA is the sum of its cells' delays and one setup time."""

import sys
from pathlib import Path

from alstave.kitlib import block_end

HERE = Path(__file__).resolve().parent
COMBINATIONAL = HERE.parent / "mapped" / "kit_reference__tt_025C_1v80.lib"
OUTPUT = HERE / "kit_reference__tt_025C_1v80.lib"
COMMAND = "python tests/cases/clocked/clocked_lib.py"

# as in the combinational tables
SLEWS = [0.01, 1.01]
LOADS = [0.001, 0.1]
TRANSITION = 0.05
PIN_CAPACITANCE = 0.002

CLOCK_TO_Q = (0.3, 0.25)  # rise and fall of Q, in ns
SETUP = (0.11, 0.13)  # of a rising and a falling D
HOLD = (-0.04, -0.03)

TEMPLATE = """\
    lu_table_template ("constraint_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
"""

SUPPLIES = """\
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
"""


def table(kind, template, first, second, value, indent=16):
    pad = " " * indent
    row = ", ".join(f"{value:.10f}" for _ in second)
    rows = ", \\\n".join(f'{pad}        "{row}"' for _ in first)
    return (f'{pad}{kind} ("{template}") {{\n'
            f'{pad}    index_1("{", ".join(f"{x:.10f}" for x in first)}");\n'
            f'{pad}    index_2("{", ".join(f"{x:.10f}" for x in second)}");\n'
            f'{pad}    values({rows.lstrip()});\n'
            f'{pad}}}\n')


def input_pin(name, clock, timing=""):
    return (f'        pin ("{name}") {{\n'
            f'            capacitance : {PIN_CAPACITANCE:.10f};\n'
            f'            clock : "{"true" if clock else "false"}";\n'
            f'            direction : "input";\n'
            f'            related_ground_pin : "VGND";\n'
            f'            related_power_pin : "VPWR";\n'
            f'{timing}'
            f'        }}\n')


def constraint(kind, values):
    rise, fall = values
    return ('            timing () {\n'
            '                related_pin : "CLK";\n'
            f'                timing_type : "{kind}";\n'
            + table("rise_constraint", "constraint_2_2", SLEWS, SLEWS, rise)
            + table("fall_constraint", "constraint_2_2", SLEWS, SLEWS, fall)
            + '            }\n')


def flop():
    rise, fall = CLOCK_TO_Q
    return ('    cell ("sky130_fd_sc_hd__dfxtp_1") {\n'
            '        area : 20.0192000000;\n'
            '        ff ("IQ","IQ_N") {\n'
            '            clocked_on : "CLK";\n'
            '            next_state : "D";\n'
            '        }\n'
            + SUPPLIES
            + input_pin("CLK", True)
            + input_pin("D", False, constraint("setup_rising", SETUP)
                        + constraint("hold_rising", HOLD))
            + '        pin ("Q") {\n'
            '            direction : "output";\n'
            '            function : "IQ";\n'
            f'            max_capacitance : {LOADS[-1]:.10f};\n'
            '            related_ground_pin : "VGND";\n'
            '            related_power_pin : "VPWR";\n'
            '            timing () {\n'
            '                related_pin : "CLK";\n'
            '                timing_sense : "non_unate";\n'
            '                timing_type : "rising_edge";\n'
            + table("cell_rise", "del_1_2_2", SLEWS, LOADS, rise)
            + table("cell_fall", "del_1_2_2", SLEWS, LOADS, fall)
            + table("rise_transition", "del_1_2_2", SLEWS, LOADS, TRANSITION)
            + table("fall_transition", "del_1_2_2", SLEWS, LOADS, TRANSITION)
            + '            }\n'
            '        }\n'
            '    }\n')


def text():
    written = COMBINATIONAL.read_text()
    start = written.find('    cell ("sky130_fd_sc_hd__dfxtp_1")')
    if start >= 0:
        end = block_end(written, written.index("{", start) + 1, COMBINATIONAL)
        written = written[:start] + written[end:].lstrip("\n")
    written = written.replace("python tests/cases/mapped/synthetic_lib.py", COMMAND, 1)
    written = written.replace("synthetic flat tables for the mapped-design tests",
                              "synthetic flat tables for the clocked-path tests", 1)
    anchor = '    lu_table_template ("driver_waveform_template")'
    written = written.replace(anchor, TEMPLATE + anchor, 1)
    last = written.rindex("}")
    return written[:last] + "\n" + flop() + written[last:]


if __name__ == "__main__":
    OUTPUT.write_text(text())
    sys.exit(0)
