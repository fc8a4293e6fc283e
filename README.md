# Arnix

Arnix is a set of Magic Tcl layout generators for the 3.3 V thick-oxide
devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos), and the analog
blocks built from them for current-mode compute-in-memory tiles. The first
block is a voltage-clamped current read-out (the source-driven
active-input current mirror), and the second a 16-cell weight column that
feeds it. The repository holds the four layout primitives (mirror
pair, differential pair, unit array and guard ring), described in
doc/primitives.rst, and the clamped mirror with its schematic, its Magic
layout built from the primitives, its LEF abstract, its dc, step,
power-up, leak, tune and output-compliance testbenches, its loop-gain
measurement on the schematic and the extracted layout and its Pelgrom
estimate of the gain mismatch, described in doc/clamped_mirror.rst. The
weight column (16 one-bit cells on the clamped mirror's input, their
wordline drivers and bias, and the wordline sequencer in Verilog) has its
schematic, the sequencer's own test, and co-simulated pattern, unit and
power-up testbenches, described in doc/weight_column.rst; its layout and
MAC testbench are not built yet. The open rows stand in signoff/pending.

## Set-up

Two commands are used. Both run from the repository root.

| Command | What it does |
|---|---|
| `make` | builds every layout, netlist and view from source (the sequencer's library for ngspice by `make cosim`), runs the own layout checks and the sizing script, then `signoff run` on every configuration |
| `make test` | runs the unit tests, the own layout checks, the sizing script, then the same sign-off (this is what CI runs) |

Built files go to `build/`, which is never committed. The datasheet
tables and plots are made after a sign-off run by `make datasheets`, which
needs matplotlib (`python3 -m pip install matplotlib`; CI installs it for
the plot's tests).

## Sign-off

The project needs the command `signoff`, which is installed on the
machine. It runs the kit's KLayout DRC, LVS by Magic and Netgen,
extraction, and the project's benches on the extracted netlists at every
corner, and holds every figure against the locked specification in
`signoff/*.limits.toml`. Only a last line of `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that every failure is a row of `signoff/pending`,
the list of figures not yet met and parts not yet built, which CI prints on
every run. No release is cut while that list holds a row.

## Tools

The following tools are used, all of them on the machine.

| Tool | Use |
|---|---|
| Magic 8.3 | layout generators, GDS writing, extraction (through signoff) |
| Netgen | LVS (through signoff) |
| KLayout and its Python module | the kit's DRC, the own layout checks |
| ngspice 45 with the kit's OSDI models | benches, sizing, operating-point tables; the column's co-simulation through d_cosim |
| Verilator 5 with g++ | the sequencer's library for d_cosim, built by ngspice's vlnggen |
| Icarus Verilog 13 | the sequencer's own test |
| Python 3 with matplotlib | datasheet plots |
| tclsh 8.6 with tcltest | unit tests |
| signoff | sign-off |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).

## Layout

| Path | Contents |
|---|---|
| cells/ | primitive generators, drawing helpers, default instances and their schematics |
| blocks/ | block schematics and the scripts that type them out, layout scripts, loop-gain, operating-point and Pelgrom scripts, the sequencer RTL |
| benches/ | ngspice decks of the sign-off benches and the column's read decision |
| checks/ | own layout checks (KLayout Python) and the check that each subcircuit name has one body across the shipped schematics (Tcl) |
| sizing/ | the paper's equations, their comparison with ngspice, and the clamped mirror's sizing (doc/sizing.rst) |
| signoff/ | configurations, locked limits, pending list |
| tests/ | unit tests, test inputs in tests/cases/ (among them the unit_array edge cases that signoff judges), fault patches in tests/faults/ |
| doc/ | datasheets, design review table, reports, and the scripts of their tables and plots |
