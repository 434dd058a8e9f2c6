# nextquadmixer

nextquadmixer is a mixer-first quadrature receiver front end for a sub-GHz radio chip. It takes a
single-ended RF input from 0.7 to 0.96 GHz and delivers differential I and Q baseband voltages.
It is built in SKY130 with 1.8 V devices and works from 1.62 to 1.98 V and from -40 to 85 C.

Four NMOS switches, each driven by one 25 % phase of the LO, sample the RF node onto four
baseband capacitors, and two fully differential TIAs turn the baseband currents into the I and Q
outputs. The four phases come from a 2xLO clock through a static divide-by-2 and a phase
generator. An analog duty-cycle loop averages each switch-gate waveform and holds its pulse width
at 25 % against a reference tap, so that the phases neither overlap nor leave gaps over process,
supply and temperature.

```
            rfin (50 ohm source, 1 pF pad)
              |
           [rfin] DC block              bb0 --+--[tia i]-- bbip, bbin
              |                         bb2 --+
        rf ---+--[swquad]-- bb0..bb3 ---bb1 --+--[tia q]-- bbqp, bbqn
                  ^ lo0..lo3            bb3 --+
   lo2x -> [clkbuf] -> ck,ckb -> [div2] -> i,ib,q,qb -> [phasegen] -> lo0..lo3
                                                  ^ vc0..vc3      |
                                               [dcc] <---- slicer and RC average of lo0..lo3
   en -> every block            [bias] -> currents, vcm
   lo_core = clkbuf + div2 + phasegen + swquad
```

## Results

The rows below are from the sign-off run of both configurations (`make test`, run by `bash .ci/run`
on a clean clone with an empty HOME, CI wall time 65.9 minutes with nothing else on the 8-core
machine) at commit 9b80ace, whose circuits are those of b48eda9. Every row whose bench holds
lo_core runs on its extraction (layout/lo_core.py, Magic, with the parallel fingers merged by
layout/merge_fingers.py), with dcc, bias, rfin and the TIAs as schematics, at the five corners tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C), ff_cold (ff, 1.98 V,
-40 C) and ff_hot (ff, 1.98 V, 85 C). The high-time and start-up rows are read on the switch gates
of the whole-chain run (rx) that gives the gain, and the model is compared with the chain run of
rx_mid. The crossed supply pairs and the 2xLO range rows are rows of the project's own. The TIA
rows run on the schematic, and the IRR and model rows come from the real-number model
(doc/model.rst). The full table per corner is in doc/results.rst, the datasheet is
doc/datasheet.rst, the design runs that no row judges are in doc/recorded_runs.rst, and the CPU
time of every bench is in doc/cpu_time.rst. The commits after 9b80ace change documents and the
pending list only.

| Row (limit) | Least | Greatest | Netlist | Status |
|---|---|---|---|---|
| Gain at LO 0.9 GHz, tt (20 to 27 dB) | 23.77 (tt) | 24.19 (tt) | lo_core extracted, other blocks schematic | met |
| Gain at LO 0.9 GHz (20 to 27 dB) | 23.32 (ff_hot) | 24.23 (ss_cold) | lo_core extracted, other blocks schematic | met |
| Gain, LO 0.7 and 0.96 GHz (20 to 27 dB) | 23.44 (ff_hot flo=960000000.0) | 24.4 (ss_cold flo=700000000.0) | lo_core extracted, other blocks schematic | met |
| S11, LO 0.7 and 0.96 GHz (at most -8 dB) | -12.73 (ss_cold flo=700000000.0) | -8.897 (ff_cold flo=700000000.0) | lo_core extracted, other blocks schematic | met |
| Supply power, LO 0.96 GHz (at most 18 mW) | 16.47 (tt flo=960000000.0) | 16.47 (tt flo=960000000.0) | lo_core extracted, other blocks schematic | met |
| High time of each phase (24 to 26 %) | 24.7 (ff_hot flo=700000000.0) | 25.56 (ss_cold flo=960000000.0) | lo_core extracted, other blocks schematic | met |
| Start-up from en (at most 300 ns) | 46.28 (ff_cold flo=700000000.0) | 191.4 (ss_hot flo=700000000.0) | lo_core extracted, other blocks schematic | met |
| Output offset, worst of 20 (at most 50 mV) | 0.9457 (tt sample 19) | 28.54 (tt sample 15) | lo_core extracted, other blocks schematic | met |
| TIA loop phase margin (at least 55 deg) | 67.18 (ff_cold) | 76.05 (ss_hot) | schematic | met |
| TIA CMFB phase margin (at least 55 deg) | 67.25 (ff_cold) | 70.89 (ss_cold) | schematic | met |
| Reference current after ramp (at least 1 uA) | 14.89 (ss_cold) | 24.06 (ff_hot) | schematic | met |
| IRR at 0.9 GHz, model, worst of 20 (at least 30 dB) | 34.4 (ss_cold sample 19) | 63.02 (ss_cold sample 18) | model | met |
| Model gain against transistors (at most 1 dB) | 3.871e-05 (ff_cold) | 0.3308 (tt) | model against transistors | met |
| Out-of-band IIP3 (stretch) (at least 5 dBm) | 7.268 (tt) | 7.268 (tt) | lo_core extracted, other blocks schematic | stretch, met |
| DSB noise figure, estimate (stretch) (at most 8 dB) | 11.93 (tt) | 11.93 (tt) | estimate, model and TIA .noise | stretch, missed |
| Model gain, ideal phases (own row) (20 to 27 dB) | 23.68 (ff_hot) | 24.55 (ss_cold) | model | met |
| Gain at 0.9 GHz, ss, 1.98 V, -40 C (own row) (20 to 27 dB) | 25.19 (ss_cold vdd=1.98) | 25.45 (ss_cold vdd=1.98) | lo_core extracted, other blocks schematic | met |
| Gain at 0.9 GHz, ff, 1.62 V, 85 C (own row) (20 to 27 dB) | 22.31 (ff_hot vdd=1.62) | 22.44 (ff_hot vdd=1.62) | lo_core extracted, other blocks schematic | met |
| S11 at 0.9 GHz, ss, 1.98 V, -40 C (own row) (at most -8 dB) | -12.15 (ss_cold vdd=1.98) | -12.15 (ss_cold vdd=1.98) | lo_core extracted, other blocks schematic | met |
| S11 at 0.9 GHz, ff, 1.62 V, 85 C (own row) (at most -8 dB) | -10.86 (ff_hot vdd=1.62) | -10.86 (ff_hot vdd=1.62) | lo_core extracted, other blocks schematic | met |
| High time at 0.96 GHz, ss, 1.98 V, -40 C (own row) (24 to 26 %) | 24.92 (ss_cold flo=960000000.0 vdd=1.98) | 25.02 (ss_cold flo=960000000.0 vdd=1.98) | lo_core extracted, other blocks schematic | met |
| High time at 0.96 GHz, ff, 1.62 V, 85 C (own row) (24 to 26 %) | 25.17 (ff_hot flo=960000000.0 vdd=1.62) | 25.25 (ff_hot flo=960000000.0 vdd=1.62) | lo_core extracted, other blocks schematic | met |
| Duty-loop OTA gain at vc = 1.105 V (own row) (at least 40 dB) | 31.59 (ss_hot vc=1.105) | 41.14 (ff_cold vc=1.105) | schematic | missed (pending) |
| Duty-loop OTA gain, settled vc at tt (own row) (at least 40 dB) | 41.32 (tt vc=0.94) | 41.79 (tt vc=0.77) | schematic | met |
| Duty-loop OTA gain, settled vc at ss_cold (own row) (at least 40 dB) | 41.42 (ss_cold vc=1.03) | 41.86 (ss_cold vc=0.7) | schematic | met |
| Duty-loop OTA gain, settled vc at ss_hot (own row) (at least 40 dB) | 41.22 (ss_hot vc=0.54) | 41.59 (ss_hot vc=0.65) | schematic | met |
| Duty-loop OTA gain, settled vc at ff_cold (own row) (at least 40 dB) | 38 (ff_cold vc=1.27) | 41.01 (ff_cold vc=1.12) | schematic | missed (pending) |
| Duty-loop OTA gain, settled vc at ff_hot (own row) (at least 40 dB) | 36.07 (ff_hot vc=1.09) | 40.31 (ff_hot vc=0.94) | schematic | missed (pending) |
| Adjacent gates above half supply together (own row) (at most 15 ps) | 0.1819 (ff_hot flo=700000000.0) | 55.87 (ss_cold flo=960000000.0) | lo_core extracted, other blocks schematic | missed (pending) |
| I/Q pulse centre error, LO 0.7 and 0.96 GHz (own row) (-1 to 1 deg) | -0.7407 (ss_cold flo=960000000.0) | 0.6674 (ff_hot flo=960000000.0) | lo_core extracted, other blocks schematic | met |
| High time, 0.8 V square and sine 2xLO, ss_cold (own row) (24 to 26 %) | 25.23 (ss_cold flo=960000000.0 lo_amp=0.8 lo_sine=0) | 25.65 (ss_cold flo=960000000.0 lo_amp=0.8 lo_sine=1) | lo_core extracted, other blocks schematic | met |
| Centre error, 0.8 V square and sine 2xLO, ss_cold (own row) (-1 to 1 deg) | 0.2145 (ss_cold flo=960000000.0 lo_amp=0.8 lo_sine=1) | 0.2744 (ss_cold flo=960000000.0 lo_amp=0.8 lo_sine=0) | lo_core extracted, other blocks schematic | met |
| High time, 1.8 Vpp sine 2xLO, ss_hot (own row) (24 to 26 %) | 25.26 (ss_hot flo=960000000.0 lo_amp=1.8 lo_sine=1) | 25.4 (ss_hot flo=960000000.0 lo_amp=1.8 lo_sine=1) | lo_core extracted, other blocks schematic | met |
| Centre error, 1.8 Vpp sine 2xLO, ss_hot (own row) (-1 to 1 deg) | 0.7863 (ss_hot flo=960000000.0 lo_amp=1.8 lo_sine=1) | 0.7863 (ss_hot flo=960000000.0 lo_amp=1.8 lo_sine=1) | lo_core extracted, other blocks schematic | met |
| High time, 48 and 52 % 2xLO (own row) (24 to 26 %) | 24.99 (ff_cold flo=960000000.0 lo_duty=0.52) | 25.58 (ss_cold flo=960000000.0 lo_duty=0.48) | lo_core extracted, other blocks schematic | met |
| Centre error, 48 and 52 % 2xLO (own row) (-1 to 1 deg) | 0.139 (ss_cold flo=960000000.0 lo_duty=0.52) | 0.8028 (ss_cold flo=960000000.0 lo_duty=0.48) | lo_core extracted, other blocks schematic | met |
| TIA recovery from VDD (own row) (at most 200 ns) | 49.82 (ff_cold) | 90.43 (ss_cold) | schematic | met |
| High time, 20 mismatch sets (own row) (24 to 26 %) | 24.46 (tt sample 12) | 25.84 (ss_cold sample 19) | lo_core extracted, other blocks schematic | met |
| I/Q centre error, 20 sets (own row) (-2 to 2 deg) | -1.562 (ss_cold sample 19) | 1.879 (ss_cold sample 8) | lo_core extracted, other blocks schematic | met |
| TIA I/Q ratio, 20 sets (own row) (-0.1 to 0.1 dB) | -0.0238 (ss_cold sample 6) | 0.05069 (ss_cold sample 10) | schematic (tia_pair) | met |
| TIA I/Q phase, 20 sets (own row) (-0.5 to 0.5 deg) | -0.2751 (ss_cold sample 20) | 0.422 (ss_cold sample 10) | schematic (tia_pair) | met |
| High time of each phase, drawn core (24 to 26 %) | 24.84 (tt flo=960000000.0) | 25.58 (ss_cold flo=960000000.0) | lo_core extracted, other blocks schematic | missed (pending) |

The design does not meet its specification yet, though every binding row is met. In the sign-off
run at 9b80ace the duty loop holds every phase within 24.70 to 25.56 % and inside 24 to 26 %
within 191.4 ns of en at every corner and LO end, S11 holds -8.99 dB or better and the IRR at
0.9 GHz is 34.40 dB worst of 20 at ss_cold (model). Every 2xLO range point (0.8 V square and sine
at ss_cold, 1.8 Vpp sine at ss_hot, 48 and 52 % at ss_cold and ff_cold) holds 24 to 26 % with a
centre error within 1 degree. What stays open: the loop is still moving when the rows are read
(the whole-chain runs print stationary times of 265 to 457 ns after en, against the design's
100 ns), adjacent gates overlap for up to 55.9 ps at ss_cold before phasegen's legs are biased,
the dcc OTA rows sit at points where a previous design settled, and `make test` takes 65.9
minutes against its 30 minute aim. The design review (doc/design_review.rst) and the design notes
give the cause of each, and signoff/pending, which `make test` prints, lists every open item
with its figure.

The drawn core, lo_core (layout/lo_core.py, `make gds`), measures 193.2 x 108.5 um (20,962 um2),
the bounding box of its GDS as `make gds` draws it at b48eda9. It is mirrored about the divider, with the four phase paths drawn as one cell and the
clock buffer's duty servo, the clock buffer and the divider in three rows between the path halves. The layout notes (doc/layout.rst)
give the extracted wire loads against the design loads. The whole IP, not drawn, is estimated at
about 0.11 mm2 before the routing between blocks, most of it MIM capacitance (datasheet, Area).

## Set-up

The project needs ngspice, Magic, Netgen and KLayout, the SKY130 PDK under `PDK_ROOT`, Python 3
with NumPy, pytest, gdstk and matplotlib (requirements.txt), Icarus Verilog for the model, and
`signoff`, the project's sign-off command. The first command on a fresh clone is `make run`. It
installs the Python packages into a venv of the project's own (build/venv), draws and extracts
lo_core, and runs rx_mid at tt: the whole chain with the LO at 0.9 GHz and a tone 5 MHz above it,
then the real-number model from that corner's block simulations. The same bench at tt in the
sign-off run at 9b80ace (two extracted runs, 418.5 and 287.6 CPU s) printed, among its lines,

    gain_db = 24.1899, gain_db = 23.7731, s11_db = -11.4106, rin_ohm = 37.2496,
    power_mw = 15.9715, iq_phase_err_deg = 0.964319, iq_gain_err_db = -0.416755,
    iq_irr_db = 31.8968, model_gain_db = 23.8591, model_gain_db = 23.8721,
    model_gain_err_db = 0.330827, model_gain_err_db = 0.0990484

with gain_db for I and Q in dB, S11 in dB, the input resistance, the supply power in mW, the
chain's own I/Q errors, which no row holds yet (its 31.9 dB is read on a loop that is still
moving, and the image rejection row is the model's irr), the phase figures of the same run and the
model's gain and its difference from the chain's. `signoff sim` prints them on one line, then a
line for each row that this bench holds. The other commands are:

    make gds     # the drawn core, build/gds/lo_core.gds, and its LVS netlists in build/lvs
    make extract # its extraction, build/extracted/lo_core_merged.spice, which the rows simulate
    make test    # tables, extraction, pytest, then signoff run on every configuration in signoff/
    make plots   # the datasheet's plots from the last sign-off run, into doc/plots (COMMIT= names it)

`make test` is the test command that CI runs (`bash .ci/run` installs what it needs first). The
last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which `make test` prints.

Note that the crossed supply rows (ss_cold at 1.98 V, ff_hot at 1.62 V) sit on the rx and
rx_mid benches, so `signoff sim ... --corner C` runs those benches at three supplies unless
`--at vdd=` names one. In the same way `--corner` on the phase bench runs every point of the 2xLO
range rows at that corner unless `--at` names every 2xLO setting (lo_amp, lo_sine and lo_duty).

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block; nqm_rx.spice and lo_core.spice are the parents |
| layout/ | lo_core.py, the gdstk script that draws lo_core, and merge_fingers.py, which merges its extraction's parallel fingers |
| benches/ | ngspice decks, one a bench |
| measurement/ | the measurement package that the benches' post scripts call |
| model/ | the real-number model (nqm_rx.sv), its ideal testbench, parameters from block simulations (params.py), runner (run.py) and long records (records.py); doc/model.rst describes it |
| sizing/ | scripts that build the gm/ID and delay tables (`make tables`, into build/tables) |
| signoff/ | the two sign-off configurations (nextquadmixer, lo_core), the locked limits and the pending list |
| tests/ | pytest tests of the measurement package, their cases in tests/cases/, and the planted layout fault in tests/faults/ |
| doc/ | datasheet, results, CPU time, layout notes, design notes and the design review |
