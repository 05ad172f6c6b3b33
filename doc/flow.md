# Controller layout

The controller `pll_controller` is taken from its SystemVerilog to a routed layout with the kit's
stock OpenROAD flow (ORFS, platform `ihp-sg13g2`). The flow's design folder `flow/` holds the
configuration, the constraints and a few Tcl hooks, and `flow/run.py` runs the flow with all of its
work in `build/flow/`. The layout shows that the RTL meets its 125 MHz clock on the kit's cells at
the slow and the fast library corner, and that it routes without violations.

## Running the flow

You run the flow alone with

```
make flow
```

It takes about 5 minutes on two cores. The script starts from an empty `build/flow/`, runs the
flow's `finish` and `drc` targets, prints each stage as it starts, and then prints three figures.
CI runs the same script as the `flow` bench of the sign-off, whose rows need no violation and no
negative slack. When make fails, or a report is missing or can't be read, the script exits with an
error and prints no figure.

| Figure | Contents |
|---|---|
| `violations` | Violations left by the detailed router, nets that break the antenna rule after routing, and items of the KLayout DRC on the final GDS |
| `slack_slow_ns` | Worst setup or hold slack at the slow library (1.08 V, 125 °C) with a 5 % derate, on the extracted layout |
| `slack_fast_ns` | The same at the fast library (1.32 V, -40 °C) |

The per-corner slacks come from a report that the flow writes after its final extraction
(`6_corner_slack.rpt`), because the flow's own final report gives only the worst over both corners.

## Constraints

The SDC holds the clock and the ports. Every input is driven by `sg13g2_buf_4`, and port delays
count from the mean clock arrival at the registers, through `at_mean_arrival` from the sign-off
tool's SDC helpers. Before the clock tree is built they count from the clock itself.

| Ports | Constraint |
|---|---|
| `clk125` | 8.0 ns clock |
| `addr`, `wdata`, `we`, `count`, `vctrl_high`, `vctrl_low` | Input delay 0.1 ns (min) and 2.0 ns (max) |
| Every output | Output delay 0.0 ns (min) and 2.0 ns (max), 10 fF load |
| `rst_n` | No input delay, because it is asserted asynchronously and reaches only the reset synchroniser |

The 5 % derate (0.95 early, 1.05 late) is not in the SDC. The flow loads it before the design at
every stage (`PLATFORM_TCL`), so that repair and the final report both see it.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | Reads the SystemVerilog with the `read_slang` frontend built into Yosys |
| `CORNERS` | `slow fast` | Repair works at both library corners, not at the typical one alone |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.1 ns | Repair leaves some margin at both corners |
| `CORE_UTILIZATION`, `CORE_ASPECT_RATIO` | 40 %, 1 | A square die of 311.2 µm, whose routing is clean after four iterations of the detailed router |
| `PLACE_DENSITY` | 0.60 | Spreads the cells over the core |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 µm | Liberty's fanout limit of 8 binds the clock tree too, at the leaves and at the root |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | After the tree is built the hook sets `clock_tree_built`, reads the SDC again so that the ports count from the tree's mean arrival, repairs setup and hold and legalises |
| `MAKE_TRACKS` | `tracks.tcl` | Tracks at 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, on the cells' grid, where the platform's tracks miss it |
| `FASTROUTE_TCL` | `fastroute.tcl` | Holds back 30 % of each routing layer's capacity in global routing, against the platform's 5 % |
| `FILL_CELLS`, `PRE_DETAIL_ROUTE_TCL` | `sg13g2_fill_1 sg13g2_fill_2`, `fill.tcl` | Filler without decap cells, placed before detailed routing |
| `KLAYOUT_CMD` | `klayout -rd densityRules=false` | Runs the kit's minimal DRC deck without its density rules |
| `POST_FINAL_REPORT_TCL` | `corner_slack.tcl` | Writes the worst setup and hold slack of each corner |

The density rules of the DRC deck judge the global density of each layer and its coverage in
800 × 800 µm windows. A block of 311 µm can't meet them alone, and they are left to the chip's fill.
With the flow's metal fill (`USE_FILL`) the block reached 19.8 % on Metal1 and 23.5 % on Activ
against a floor of 35 %, and the deck reported 10 density items. Without the fill it reported 14.

The flow's `make lvs` is left out because it fails as installed. The platform names no LVS deck, so
the target runs no LVS and only writes "LVS not supported on this platform". The layout has therefore
not been compared with its netlist.

## Results

The figures below are from `signoff sim signoff/pll.toml flow --corner typ` of 2026-12-21 on the
working tree over commit f95ee63, with the flow design described here. The flow ran on two cores
while CI used the rest of the machine, and took 5 min 0 s. The flow bench of the CI run on 20cdff3
gave the same three figures.

| Figure | Value |
|---|---|
| `violations` | 0 (routing 0, antenna 0, DRC 0) |
| `slack_slow_ns` | 0.1805 ns (setup 2.661 ns, hold 0.180 ns) |
| `slack_fast_ns` | 0.1157 ns (setup 5.173 ns, hold 0.116 ns) |
| Die, core | 311.2 × 311.2 µm, 74 986 µm² |
| Cell area | 31 952 µm², 42.6 % of the core |
| Cells | 2028, and 12 162 filler cells |

| Cell class | Count | Area (µm²) |
|---|---|---|
| Flip-flops (`sg13g2_dfrbpq_1`) | 272 | 13 325 |
| Other logic | 1410 | 14 415 |
| Inverters | 91 | 497 |
| Clock buffers and inverters | 52 | 2241 |
| Timing repair buffers | 203 | 1473 |

The worst hold path at the fast corner is the reset synchroniser's second stage, whose input comes
straight from the first, and at the slow corner the input `vctrl_high` into the monitor's register
`high_q`. The worst setup path at the slow corner runs from the count value that the
counter gate sequencer holds (`counter.value`) to the band search's `best_count`. The final report
has no slew, capacitance or fanout violation.

## Gate-level reset

`make flow-reset` runs the logic bench's reset test once more, on the flow's final netlist
(`6_final.v`) with the kit's standard-cell models (`sg13g2_stdcell.v`, `sg13g2_udp.v`) on Icarus and
the typical plant. The netlist keeps no parameters, so the test runner passes the RTL's defaults
(`TRIM_K`, `TRIM_WINDOW`) to the test. Run the flow first, since the target reads the netlist from
`build/flow/`. The cell models carry no delays, so the run checks values and unknowns, not timing.
Icarus prints a "sorry" line for each conditional edge path in the models' specify blocks, which it
does not simulate.

On the netlist of the run above, the reset test passed its 36 checks. No output bit was unknown
before the first clock, with the clock running, after release, or with reset asserted between
clock edges, and every output held its reset value from the
[controller guide](registers.md). With every flip-flop's reset tied high in a copy of the same
netlist, the test reported 35 unknown output bits, so the gate-level run does see unknowns.
