# UCAN

UCAN is a library of carry-save standard cells for the IHP SG13G2 process. It extends the kit's sg13g2_stdcell library with the cells that carry-save arithmetic is built from: full and half adders, majority gates and adders with an XNOR product term. Parity cells and a 4-2 compressor are planned next.

Every cell is drawn by a Python generator on a row template that is measured from the kit's own cells (tech/row_template.toml), so UCAN cells are placed in the same rows as sg13g2_stdcell. Reduced-transistor cells keep weak levels on internal nodes, and every output pin is restored to full swing.

## Cells

| Cell | Function |
|---|---|
| ucan_fa_1 | S = A^B^CI, CO = maj(A,B,CI) |
| ucan_ha_1 | S = A^B, CO = A&B, two stages from each pin as in the kit's xor2 and and2 (16 devices); its layout uses Metal2 under an OBS |
| ucan_maj3_1 | X = maj(A,B,C) |
| ucan_fa14_1 | as ucan_fa_1, on a 4T XOR whose weak 0 an input-gated restore pulls to VSS, with input-gated stacks on the carry's A = B side (28 devices); its layout uses Metal2 under an OBS |

Each cell has its own folder under cells/ with the CDL schematic, the layout generator, the committed LEF and the Verilog model. lib/ holds the Liberty of all cells at typ_1p20V_25C, slow_1p08V_125C, slow_1p08V_m40C and fast_1p32V_m40C, characterised with ngspice on the extracted netlists (doc/characterisation.rst).

## Requirements

The project needs the following on the machine:

- the ihp-sg13g2 kit in `$PDK_ROOT`
- KLayout, Magic, Netgen, ngspice, Yosys and Icarus Verilog on PATH
- OpenROAD-flow-scripts with the ihp-sg13g2 platform in `$FLOW_HOME`, for the neuron16 block
- `signoff`, the sign-off command, which is installed separately and is not part of this project
- GNU make and Python 3.11 (the packages in requirements.txt, among them pypdf for the kit's layout rules document, are installed into build/venv by the Makefile)

## Building and checking

After cloning, two commands are used:

```
make          # layouts, LEFs, extracted netlists, Liberty and Verilog in build/
make check    # every test, then signoff run
```

`make check` builds the layouts, LEFs and extracted netlists of the cells and of the kit cells that the compare bench uses (`make layout`), characterises the cells at the four Liberty corners and writes their Verilog (`make liberty`), compares tech/row_template.toml with a fresh measurement of the kit, runs the unit tests and then runs `signoff run signoff/ucan.toml`, whose spec check runs the weak bench on ucan_fa14_1's extracted netlist at every corner (`make weak` runs it on the schematic), the chain bench, which samples four ucan_fa14_1 in series at their rated period (`make chain`), the compare bench, which holds each cell against its kit composition at the corners with Liberty (`make compare` runs it on the cells' extractions for design work), the history bench, which bounds how much slower each arc is after any previous input change than from its settled start (`make history`), the settle bench, which holds every output that an input change leaves at its level to the Liberty's delay from that pin (`make settle` runs it on ucan_fa14_1's extraction), and the step bench, which holds each cell's Liberty entries at the middle load and the fastest and slowest slews to the characteriser's transients at a step that no longer moves them (`make step`). It stops at the first failure. On first use the Makefile makes a venv in build/venv from `$PYTHON_EXE` (or python3) and installs requirements.txt into it, and `PYTHON=...` overrides the choice.

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, one row with its reason per open item. CI runs `CI=true bash .ci/run`, which installs build/venv, checks that the tools are on PATH, runs the same steps, and prints signoff/pending and the time of each step.

`make standin-liberty` characterises the six-input stand-in for ucan_xnfa_1 at the four corners, which measures the characteriser's cost at release-1 scale and is not part of `make check` (nearly two hours on two cores). `python3 benches/accuracy.py --cell CELL --run RUN` compares every grid point of one run, as the characteriser takes it, with a fine fixed step.

After a cell is changed, `make views` copies the built LEFs, Liberty and Verilog over the committed ones, which signoff compares with a fresh build. After a kit update, `make template` measures the row template again. `make clean` removes build/, including the venv.

## Repository layout

| Folder | Contents |
|---|---|
| cells/ | one folder per cell |
| tech/ | layer numbers and rule values taken from the kit's layout rules, and the row template |
| lib/ | Liberty, one file per corner |
| benches/ | the weak, chain, compare, history, settle and step benches and the ucan_fa14_1 circuit study |
| ucan/ | Python package: layout and LEF code, characteriser, Liberty and Verilog writers, weak-node finder |
| signoff/ | signoff configuration and the pending list |
| doc/ | engineering notes |
| tests/ | unit tests; tests/faults/ holds the deliberate test bugs that signoff's faults check plants in a copy |
| build/ | built views and the venv (not committed) |
