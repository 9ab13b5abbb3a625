# Kilquad

Kilquad is a PLL quadrature clock generator in IHP SG13G2, hard IP for the half-rate clock-and-data-recovery
receiver of a 3.0 to 4.0 Gb/s serial port. From a 125 MHz reference it makes I and Q clocks at 1.5, 1.75
or 2.0 GHz. A three-stage emitter-coupled ring of npn13G2 pairs runs at 3.0, 3.5 or 4.0 GHz, tuned
coarsely by a 4-bit tail-current band DAC and finely by the loop voltage through its own tail source, and
a CML master-slave divider gives I from its master and Q from its slave. HBT and CML blocks and the pump
run from 2.5 V (vcc), CMOS blocks from 1.2 V (vdd).

```
 ref 125 MHz -> kq_pfd -> kq_lshift x2 -> kq_cp -> kq_filter --+-- vtune -> kq_ring (band DAC, en)
                  ^                          ^ code[5:0]        +-- kq_vpreset     | 3.0 to 4.0 GHz
                  |                                                                v
                  |                                    kq_qdiv -> I -> kq_outbuf -> sampler input
                  |                                       |    -> Q -> kq_outbuf -> sampler input
                  |                                       |          +-> kq_div2_load
 fb 125 MHz <- kq_tspc_div /6/7/8 <- kq_cml2cmos <- kq_div2 <- I
 kq_bias (PTAT plus constant) feeds every tail and the pump reference
```

## Results

Every figure is from a schematic simulation, since no layout is drawn yet. The table below is written by
`make results` (doc/results.py) from the values of CI's own `signoff run` on every configuration, and
gives the worst value of each row at each corner. Rows that are not met yet, and every part not built
yet, stand in `signoff/pending` with the reason, and CI prints that list. The datasheet
(doc/datasheet.rst) defines lock, describes the loop bench's two runs and gives the other figures that
the benches print.

<!-- results:begin -->
Written by doc/results.py (make results) from the CI run of commit c519d60: each configuration's spec/values.csv, the worst value of each row at each corner. A bold value misses its limit.

That CI run (.ci/run) took 67.5 minutes on 8 cores and 298.8 CPU-minutes in all.

Configuration kilquad:

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| ring_bottom | at most 3.0 GHz | 2.344 | 2.052 | 2.772 | ring bench, schematic | met |
| ring_top | at least 4.0 GHz | 5.787 | 4.655 | 7.078 | ring bench, schematic | met |
| band_overlap | at least 0.3333 | 1.884 | 1.843 | 1.926 | ring bench, schematic | met |
| lock_typical | at least 1 | 1 |  |  | loop bench, settling run and transistor run, schematic | met |
| lock_every_corner | at least 1 | 1 | 1 | 1 | loop bench, settling run and transistor run, schematic | met |
| static_phase_error | at most 40 ps | 11.73 | 0.722 | 18.65 | loop bench, settling run, schematic | met |
| power | at most 75 mW | 51.12 |  |  | loop bench, transistor run, schematic | met |
| model_agreement | at most 20 % | 15.8 | 17.99 | **20.5** | loop bench, model against both runs, schematic | missed, listed open |
| reference_spur | at most -35 dBc | not measured | not measured | not measured | loop bench, transistor run | stretch, missed |
| bandwidth | 3.0 to 5.0 MHz | 4.401 | 4.358 | **2.461** | model bench, model fitted to block runs, schematic | missed, listed open |
| jitter_peaking | at most 1.5 dB | 0.982 | 0.874 | **1.516** | model bench, model fitted to block runs, schematic | missed, listed open |
| random_jitter | at most 8.0 ps | **8.203** | **8.69** | 7.705 | model bench, estimate from .noise and impulse sensitivity, schematic | missed, listed open |
| lock_time | at most 20 us | 17.24 | 17.24 | 18.59 | model bench, model fitted to block runs, schematic | met |
| iq_phase_error | at most 3.0 deg | not measured | not measured | not measured | qdiv bench | missed, listed open |
| duty_i | 48.5 to 51.5 % | not measured | not measured | not measured | qdiv bench | missed, listed open |
| duty_q | 48.5 to 51.5 % | not measured | not measured | not measured | qdiv bench | missed, listed open |
| selftest_quiet | at most 0 | not measured | not measured | not measured | bist bench | missed, listed open |
| selftest_quiet_mismatch | at most 0 | not measured | not measured | not measured | bist bench | missed, listed open |
| selftest_catches | at most 0 | not measured | not measured | not measured | bist bench | missed, listed open |
| logic_bench | at most 0 | 0 |  |  | logic bench, configured | met |
| logic_unreachable_flag | at least 1 | 8 |  |  | logic bench, configured | met |
| logic_unreachable_lock | at most 0 | 0 |  |  | logic bench, configured | met |
| logic_reset | at most 0 | 0 |  |  | logic bench, configured | met |
| flow_routing | at most 0 | not measured |  |  | flow bench | missed, listed open |
| setup_slow | at least 0 ns | not measured |  |  | flow bench | missed, listed open |
| hold_slow | at least 0 ns | not measured |  |  | flow bench | missed, listed open |
| setup_fast | at least 0 ns | not measured |  |  | flow bench | missed, listed open |
| hold_fast | at least 0 ns | not measured |  |  | flow bench | missed, listed open |
| kvco_floor | at least 260 MHz/V | 418.2 | 371.7 | 383.1 | ring bench, schematic | met |
| retemp_reach | at least 0 V | 0.3677 | 0.0998 | 0.1031 | ring bench, schematic | met |
| drift_allowance | at least 0 V | 0.2549 | 0.0998 | 6.700e-03 | ring bench, schematic | met |
| kvco_slope_min | at least 0.8 | 0.8107 | 0.9177 | **0.6114** | ring bench, schematic | missed, listed open |
| kvco_slope_max | at most 1.25 | 1.16 | 1.11 | **1.304** | ring bench, schematic | missed, listed open |
| band_step_uniformity | at most 10 % | 0.9208 | 2.24 | 1.421 | band_dac bench, schematic | met |
| bypass_step | at most 0.1 % | 5.182e-03 | 0.0173 | 0.02579 | bypass_step bench, schematic | met |
| band_settle | at most 0.1 % | 5.234e-03 | 8.606e-03 | 3.330e-03 | band_settle bench, schematic | met |
| preset_step | at most 2 % | 0.02881 | 0.8962 | 0.4114 | vpreset bench, schematic | met |
| div2_speed | at least 1 | 2.8 | 2.8 | 2.8 | dividers bench, schematic | met |
| cml2cmos_speed | at least 1 | 2.8 | 2.8 | 2.8 | dividers bench, schematic | met |
| tspc_speed | at least 1 | 2 | 1.7 | 2.4 | dividers bench, schematic | met |
| charge_zero_offset | at most 22.5 ps | 3.915 | 14.84 | 4.546 | charge bench, schematic | met |
| estimate_gain_check | at most 5 % | 2.98 | 3.11 | 3.6 | model bench, schematic | met |
| bias_startup | at most 1 % | 0 | 1.115e-05 | 0 | bias_startup bench, schematic | met |
| device_stress | at most 1 | **1.717** | **1.631** | **1.793** | stress bench, schematic | missed, listed open |
| trim_code_range | 16 to 63 | 18 | 23 | 17 | loop bench, kq_ctrl in the model on its block runs, schematic | met |
| loop_count | at least 1 | 1 | 1 | 1 | loop bench, transistor run, schematic | met |
| loop_correction | at least 1 | 1 | 1 | 1 | loop bench, transistor run, schematic | met |

Configuration kilquad_outbuf:

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| outbuf_cell_duty | 48.5 to 51.5 % | not measured | not measured | not measured | outbuf_cell bench | missed, listed open |

Configuration kilquad_qdiv:

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| qdiv_cell_iq_error | at most 3.0 deg | not measured | not measured | not measured | qdiv_cell bench | missed, listed open |

<!-- results:end -->

The loop is too slow on transistors alone to run from a phase step to lock in CI, so the loop bench
takes the specification's two runs at every corner (see the datasheet). The whole transistor loop at
typical stays a make target, `make loop-whole`, which takes hours.

## Getting started

The project needs these tools on the machine: ngspice 45 (with OSDI), xschem, the IHP SG13G2 PDK under
`$PDK_ROOT` (default `/opt/pdk`), Verilator and Icarus Verilog (for kq_ctrl and the real-number
models), GNU make, Python 3 with pip, and `signoff`, the project's sign-off command. `make synth`
also needs Yosys with read_slang. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

Two commands do the whole set-up on a fresh machine. Both install the Python packages in
`requirements.txt`, install Verilator and Icarus Verilog from the distribution where they are missing,
and netlist every schematic first.

| command | what it does |
|---|---|
| `make loop` | the main job: the loop bench at typical (block runs and the model, settling run, transistor run, the model against both) |
| `make test` | kq_ctrl's lint, the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/` |

Other targets:

| command | what it does |
|---|---|
| `make ring` | the ring bench at typical |
| `make model` | the model bench at typical: block runs, the model at N = 24, 28 and 32, the jitter estimate |
| `make logic` | the logic bench: kq_ctrl around the models in Verilator and Icarus, and the reset test |
| `make synth` | kq_ctrl through Yosys, with its cell count in build/logic (outside CI) |
| `make blocks` | every block bench at tt, ss_hot and ff_cold, one run folder each in build/blocks |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (outside CI, results in doc/crossings.rst) |
| `make results` | the results tables of this README and the datasheet, from the last whole `signoff run` (add `RESULTS_BLOCKS=build/blocks` for the block table) |
| `make loop-whole` | the whole transistor loop at typical, which takes hours |
| `make plots` | the tuning-curve, lock and phase-noise plots in doc/plots from the last typical runs |

CI runs `.ci/run`, which installs what it uses (Verilator and Icarus Verilog too, where missing), calls `make test`, prints each bench run's CPU minutes by corner
(doc/cpu_table.py, from the `cpu_min` that the benches print), prints its wall and CPU time and
writes the results tables from its own run.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, one block a file |
| spice/ | kq_pll.sp, the hand-written levels above the leaves |
| rtl/ | kq_ctrl and its modules |
| model/ | the real-number SystemVerilog models, their runner and the jitter estimate |
| benches/ | ngspice decks, bench scripts and the measurement code |
| signoff/ | kilquad.toml, the locked limits copy and the pending list |
| tests/ | unit tests of the measurement code, cases/ and faults/ |
| doc/ | architecture, datasheet, design review, failures and plots |
