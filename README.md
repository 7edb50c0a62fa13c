# Wudrel

Wudrel is a cell library of NULL Convention Logic threshold gates with
hysteresis for the IHP SG13G2 process. Every cell is drawn on the kit's
thick-oxide 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) and hardened against
single-event upset and latch-up, for the self-timed housekeeping control of a
satellite payload.

Each cell is drawn by a KLayout Ruby macro on one shared template, checked
against a hand-written CDL schematic, and delivered with LEF, Liberty and
Verilog views. The library manual is doc/library.rst, and the design review
table is doc/design_review.rst.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

    make         # build every view of the library under build/
    make test    # build, run pytest and signoff run signoff/wudrel.toml

`make update-views` copies the built LEF and Verilog into lef/ and verilog/
for a commit.

## Tools

The flow needs KLayout (with its Python module), Magic, Netgen, ngspice,
Icarus Verilog, Yosys, Python 3 with PyYAML and pytest, the IHP SG13G2 kit
under PDK_ROOT, and the sign-off command `signoff`. `signoff run` is the
project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item stands in signoff/pending with its reason.

## Cells

| Cell       | Function                      | Pins          | Sites |
|------------|-------------------------------|---------------|-------|
| wd_th22n_1 | TH22 with reset to 0          | A B RST X     | 15    |
| wd_tap     | substrate and well tap        | none          | 2     |

The other cells of the library are listed in signoff/pending until they are
drawn.
