# ILIVET

ILIVET is a local NMOS threshold monitor for the core domains of a processor SoC, built at transistor
level on SKY130. A constant current through one minimum-length nfet_01v8 pair turns the pair's threshold
into a voltage, a degenerated follower amplifies it, and a current-starved ring turns it into a
frequency. A divide-by-4 prescaler clocks a 12-bit counter for a 20 µs window, so a controller can poll
many sites each millisecond. The monitor runs from 1.62 to 1.98 V and from 0 to 70 °C, and its count
rises with the pair's threshold.

The signal path is shown below. EN comes from the conversion logic through a kit buffer and switches
every analog block.

```
 ┌─────────────┐ VBP,VCAS ┌─────────────┐ VA ┌─────────────────┐ PSENSE ┌─────────────┐ CKV ┌──────────────────┐ CK4 ┌─────────────┐
 │ ilivet_bias ├─────────►│ ilivet_sense├───►│ ilivet_follower ├───────►│ ilivet_vco  ├────►│ ilivet_prescaler ├────►│ ilivet_ctrl ├─► COUNT[11:0]
 │ ΔVGS + kick │          │ stacked pair│    │ NF+RS, PL+RL    │        │ conv + ring │     │ restorer ÷2 ÷2   │     │ SystemVerilog├─► DONE, OVF
 └─────────────┘          └─────────────┘    └─────────────────┘        └─────────────┘     └──────────────────┘     └──────┬──────┘◄─ CLK, RST_N, START
        ▲                        ▲                    ▲                        ▲                                            │
        └────────────────────────┴──────── EN ────────┴────────────────────────┴────────────────────────────────────────────┘
```

## Results

The table holds the figures of the first whole run of `signoff run signoff/ilivet.toml` on this
design, `RUN` below. Every figure comes from the schematic with estimated wire loads: no block is
drawn yet, so none is from an extracted layout, and the model does not exist yet. A row marked open
is in `signoff/pending` with its reason.

RESULTS

## Tools

The project needs these tools on the path: `signoff` (the project's sign-off command), ngspice 45 with
XSPICE and its d_cosim Icarus bridge, Icarus Verilog 13, Yosys, KLayout, Magic and Netgen, with the
sky130A PDK under `$PDK_ROOT`. Python 3 needs numpy, scipy, pytest and matplotlib. `.ci/run` installs
the Python packages and the Debian packages it uses, and fails if a tool is missing.

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which `make test` prints.

## Commands

| Command | Action |
|---|---|
| `make convert` | One whole conversion at tt, printing the count |
| `make test` | Builds the logic, runs `signoff run` on each configuration in `signoff/`, runs pytest and prints `signoff/pending` |

## Project tree

| Folder | Content |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `ilivet_core.spice`, which wires them with estimated net loads |
| `benches/` | Decks and command benches, with their measurement code |
| `logic/` | `ilivet_ctrl.sv`, its testbench and its build rules |
| `signoff/` | `ilivet.toml`, the locked `ilivet.limits.toml` and `pending` |
| `tests/` | pytest, with `cases/` for inputs written here |
| `doc/` | `datasheet.rst`, `design_review.rst`, `failures.rst` |
