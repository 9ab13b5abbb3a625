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

Every figure is from a schematic simulation (no layout is drawn yet). The ring, preset and divider figures
come from CI's `signoff run signoff/kilquad.toml` at each corner. The loop figures come from the loop
bench's two-run form, described in the datasheet (doc/datasheet.rst). Worst corner unless a corner is
named.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| ring bottom (band 0 at 0.6 V) | at most 3.0 GHz | 2.344 | 2.337 | 2.594 | ring bench, schematic |
| ring top (band 15 at 1.8 V) | at least 4.0 GHz | 5.488 | 4.746 | 6.129 | ring bench, schematic |
| band overlap, worst of 15 pairs | at least 0.3333 | 3.21 | 2.37 | 4.13 | ring bench, schematic |
| smallest local Kvco, 0.77 to 1.63 V (own row) | at least 260 MHz/V | 460 | 274 | 383 | ring bench, schematic |
| temperature swap margin of vtune (own row) | at least 0 V | 0.47 | 0.25 | 0.10 | ring bench, schematic |
| preset step error after 0.3 us (own row) | at most 2 % | 0.24 | 1.19 | 0.27 | vpreset bench, schematic |
| kq_div2, kq_cml2cmos, kq_tspc_div speed over 1.1 x top (own rows) | at least 1 | 2.0 | 2.0 | 2.0 | dividers bench, schematic (lower bounds) |
| lock from a 0.3 ns step at N = 32 | locked | 1 | 1 | 1 | loop bench settling run |
| static phase error | at most 40 ps | 65.7 | 93.9 | 31.7 | loop bench settling run, **missed** |
| trim code at N = 32 (own row) | 16 to 63 | 22 | 38 | 15 | loop bench ring runs, **missed at ff_cold** |
| power, ring at 4.0 GHz | at most 75 mW | 48.8 | | | loop bench transistor run |
| reference spur on I (stretch) | at most -35 dBc | -23.1 | | | loop bench transistor run |

The static phase error misses its limit, with the feedback ahead of the reference. The detector and
shifters alone are balanced within 3 ps on equal loads, and the pump alone, driven by ideal edges, puts
at most 1.1 fC a cycle into the filter, so the error comes from the shifters and the pump together. The
first suspect is the unequal load of the pump's switches on the two shifters (8 um hv pMOS on UP against
4 um hv nMOS on DN). The cause is not traced yet. The ring's fine
gain is also higher than planned (460 to 688 MHz/V at tt against 300 to 350), which pushes the trimmed
pump code under its legal range at ff_cold. Both stand in `signoff/pending` with everything else that is
not built yet (the logic, the real-number model, the jitter budget, the self-test, the drawn divider and
buffers and their rows).

At ff_cold the transistor run of the loop bench stops at its first operating point (timestep too small
at the ring's tail diode), so the bench gives no figures there and lock_every_corner stays open, though
the settling run at ff_cold locks.

The whole transistor loop at tt (every block as transistors, 1.3 us from the phase step) is kept as
`make loop-whole`. It takes about 4 s of CPU time for every simulated nanosecond, so about two hours.
The loop bench's two-run form took 34.8 minutes at tt on one core, over the 30 minutes that the
specification allows one run of the whole loop.

A whole CI run (`.ci/run` on a clean clone) took 59 minutes on this machine's 8 cores, most of it
the loop bench at three corners in parallel.

## Getting started

The project needs these tools on the machine: ngspice 45 (with OSDI), xschem, the IHP SG13G2 PDK under
`$PDK_ROOT` (default `/opt/pdk`), GNU make, Python 3 with pip, and `signoff`, the project's sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

Two commands do the whole set-up on a fresh machine. Both install the Python packages in
`requirements.txt` and netlist every schematic first.

| command | what it does |
|---|---|
| `make loop` | the main job: the loop bench at typical (ring sweeps, settling run, transistor run) |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/` |

`make ring`, `make loop-whole` (the whole transistor loop at typical, hours) and `make plots` are there
too. CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, one block a file |
| spice/ | kq_pll.sp, the hand-written levels above the leaves |
| benches/ | ngspice decks, bench scripts and the measurement code |
| signoff/ | kilquad.toml, the locked limits copy and the pending list |
| tests/ | unit tests of the measurement code, cases/ and faults/ |
| doc/ | architecture, datasheet, design review, failures and plots |
