# ixel-weave

ixel-weave is a thick-oxide standard-cell library for IHP SG13G2. Every transistor is an
sg13_hv_nmos or sg13_hv_pmos, and every cell runs from the 3.3 V supply of the sg13g2_io ring,
so the cells can sit beside the pads and stay powered when the 1.2 V core is off. The library
grows towards an upset-tolerant 8 × 8 register bank for always-on housekeeping and
configuration registers in space electronics.

Release 1 so far holds the row template and eight cells, with LEF, GDS, Verilog and Liberty at
three corners (lib/).

| Cell          | Function                            | Size (µm)     |
|---------------|-------------------------------------|---------------|
| ixw_tap       | NWell and substrate ties, endcap    | 1.92 × 5.46   |
| ixw_tiehi     | constant 1                          | 1.92 × 5.46   |
| ixw_tielo     | constant 0                          | 1.92 × 5.46   |
| ixw_clkdrv_x4 | non-inverting clock driver, 4× unit | 5.76 × 5.46   |
| ixw_dff_dice  | D flip-flop, rising edge, DICE latches | 27.84 × 5.46 |
| ixw_dff_fb    | as ixw_dff_dice, with feedback transistors | 36.48 × 5.46 |
| ixw_fill_1    | filler                              | 0.48 × 5.46   |
| ixw_fill_2    | filler                              | 0.96 × 5.46   |

The row template is described in doc/template.rst, the cells and their comparison with the
kit in doc/datasheet.rst, the hold time of ixw_dff_fb's floating nodes in doc/retention.rst,
the drain spacing of the flip-flops' sensitive pairs in doc/spacing.rst, the charge that loses
each flip-flop's bit in doc/critical_charge.rst, the review findings in
doc/design_review.rst and the CI budget in doc/ci.rst. What is not built or not met yet is
listed in signoff/pending.

## Tools

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, routed block, logic, Liberty, arcs, benches and planted faults |
| g++ 12, CMake, make | ixw-cells (layout generator), ixw-char (characteriser), ixw-hold (retention bench, run by `signoff`), ixw-strike (injected-charge bench, run by `signoff`), ixw-qcrit (critical-charge rows and tables from the answers of ixw-strike, `make strike-rows`), ixw-check (drain spacing from the GDS, run by `signoff`), all C++17, and the unit tests (ctest) |
| toml++ (Debian libtomlplusplus-dev) | ixw-char's reader of the corners in the limits file |
| OpenROAD | clock-tree synthesis, placement and routing of the test block (block/) |
| tclsh (Debian tcl) | the unit test of the block flow's row and bound arithmetic (block/rows.tcl) |
| Magic, Netgen, KLayout with its Python module | extraction and rule decks, called by `signoff` |
| ngspice with the kit's OSDI models | benches and the timing run |
| matplotlib (PyPI) | doc/plot_retention.py, which draws doc/retention_iv.png; not run in CI |
| IHP SG13G2 PDK under `$PDK_ROOT` | rules, models and the kit's cells for comparison |

Set `PDK=ihp-sg13g2` before running ngspice, KLayout or Magic outside the Makefile, which sets it.

## Commands

    make         # build every view and run the sign-off
    make test    # unit tests, then the same sign-off, then print signoff/pending

Both first run the set-up step `make deps`, which checks the Debian packages named in the
Makefile's `PACKAGES` and the EDA tools and kit of the Tools table. Run as root, it installs the
missing packages with apt-get. Otherwise it prints the `sudo apt-get install -y` command for
them and stops, as it does when a tool or the kit is missing.

`make lef` renews the committed abstracts in lef/ from the generator, and `make lib` the
committed Liberty and the Verilog delays from the characteriser. The sign-off compares the
committed views with the ones it has just rebuilt. CI runs `.ci/run` as root, which calls
`make deps` and then `make test`.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/ixw_cells.toml` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, and the library is
then not signed off.
