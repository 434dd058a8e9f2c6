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

The rows below are from the sign-off run of both configurations at commit 333af50 (`signoff run`
on each, the same runs as `make test`, about 78 minutes of wall time with five runs at a time on
the 8-core machine). `bash .ci/run` on a clean clone of de404e2, whose circuits are the same,
gave every value alike in 48.5 minutes. Every row whose bench holds
lo_core runs on its extraction (layout/lo_core.py, Magic, with the parallel fingers merged by
layout/merge_fingers.py), with dcc, bias, rfin and the TIAs as schematics, at the five corners tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C), ff_cold (ff, 1.98 V,
-40 C) and ff_hot (ff, 1.98 V, 85 C). The high-time and start-up rows are read on the switch gates
of the whole-chain run (rx) that gives the gain, and the model is compared with the chain run of
rx_mid. The crossed supply pairs and the 2xLO range rows are rows of the project's own. The TIA
rows run on the schematic, and the IRR and model rows come from the real-number model
(doc/model.rst). The full table per corner is in doc/results.rst, the datasheet is
doc/datasheet.rst, the design runs that no row judges are in doc/recorded_runs.rst, and the CPU
time of every bench is in doc/cpu_time.rst. The commits after 333af50 change no simulated netlist:
besides documents and the pending list, they change a comment in ip/phasegen.spice, a split of
benches/block_runs.py's run into its deck and its run for tools/mismatch_contrib.py, the npc around
lo_core's gate contacts, which leaves Magic's extraction the same file (doc/layout.rst), and a
layout test. `bash .ci/run` on a clean clone of 6e075c1 gave every value of the table below alike.

| Row (limit) | Least | Greatest | Netlist | Status |
|---|---|---|---|---|
| Gain at LO 0.9 GHz, tt (20 to 27 dB) | 23.93 (tt) | 23.98 (tt) | lo_core extracted, other blocks schematic | met |
| Gain at LO 0.9 GHz (20 to 27 dB) | 23.39 (ff_hot) | 24.22 (ss_cold) | lo_core extracted, other blocks schematic | met |
| Gain, LO 0.7 and 0.96 GHz (20 to 27 dB) | 23.37 (ff_hot flo=700000000.0) | 24.45 (ss_cold flo=700000000.0) | lo_core extracted, other blocks schematic | met |
| S11, LO 0.7 and 0.96 GHz (at most -8 dB) | -12.63 (ss_cold flo=700000000.0) | -8.894 (ff_cold flo=700000000.0) | lo_core extracted, other blocks schematic | met |
| Supply power, LO 0.96 GHz (at most 18 mW) | 16.89 (tt flo=960000000.0) | 16.89 (tt flo=960000000.0) | lo_core extracted, other blocks schematic | met |
| High time of each phase (24 to 26 %) | 24.93 (ff_cold flo=700000000.0) | 25.44 (ss_hot flo=960000000.0) | lo_core extracted, other blocks schematic | met |
| Start-up from en (at most 300 ns) | 59.86 (ff_cold flo=960000000.0) | 127.4 (ss_cold flo=700000000.0) | lo_core extracted, other blocks schematic | met |
| Output offset, worst of 20 (at most 50 mV) | 0.4619 (tt sample 10) | 25.23 (tt sample 17) | lo_core extracted, other blocks schematic | met |
| TIA loop phase margin (at least 55 deg) | 67.18 (ff_cold) | 76.06 (ss_hot) | schematic | met |
| TIA CMFB phase margin (at least 55 deg) | 67.92 (ff_cold) | 71.61 (ss_hot) | schematic | met |
| Reference current after ramp (at least 1 uA) | 14.89 (ss_cold) | 24.06 (ff_hot) | schematic | met |
| IRR at 0.9 GHz, model, worst of 20 (at least 30 dB) | 33.73 (ss_cold sample 9) | 64.03 (tt sample 11) | model | met |
| Model gain against transistors (at most 1 dB) | 0.0444 (ff_cold) | 0.2518 (ss_cold) | model against transistors | met |
| Out-of-band IIP3 (stretch) (at least 5 dBm) | 6.825 (tt) | 6.825 (tt) | lo_core extracted, other blocks schematic | stretch, met |
| DSB noise figure, estimate (stretch) (at most 8 dB) | 11.91 (tt) | 11.91 (tt) | estimate, model and TIA .noise | stretch, missed |
| Model gain, ideal phases (own row) (20 to 27 dB) | 23.68 (ff_hot) | 24.56 (ss_cold) | model | met |
| Gain at 0.9 GHz, ss, 1.98 V, -40 C (own row) (20 to 27 dB) | 24.93 (ss_cold vdd=1.98) | 24.95 (ss_cold vdd=1.98) | lo_core extracted, other blocks schematic | met |
| Gain at 0.9 GHz, ff, 1.62 V, 85 C (own row) (20 to 27 dB) | 22.36 (ff_hot vdd=1.62) | 22.38 (ff_hot vdd=1.62) | lo_core extracted, other blocks schematic | met |
| S11 at 0.9 GHz, ss, 1.98 V, -40 C (own row) (at most -8 dB) | -11.93 (ss_cold vdd=1.98) | -11.93 (ss_cold vdd=1.98) | lo_core extracted, other blocks schematic | met |
| S11 at 0.9 GHz, ff, 1.62 V, 85 C (own row) (at most -8 dB) | -10.77 (ff_hot vdd=1.62) | -10.77 (ff_hot vdd=1.62) | lo_core extracted, other blocks schematic | met |
| High time at 0.96 GHz, ss, 1.98 V, -40 C (own row) (24 to 26 %) | 24.89 (ss_cold flo=960000000.0 vdd=1.98) | 25.08 (ss_cold flo=960000000.0 vdd=1.98) | lo_core extracted, other blocks schematic | met |
| High time at 0.96 GHz, ff, 1.62 V, 85 C (own row) (24 to 26 %) | 25.05 (ff_hot flo=960000000.0 vdd=1.62) | 25.14 (ff_hot flo=960000000.0 vdd=1.62) | lo_core extracted, other blocks schematic | met |
| Duty-loop OTA gain at vc = 1.105 V (own row) (at least 40 dB) | 31.59 (ss_hot vc=1.105) | 41.14 (ff_cold vc=1.105) | schematic | missed (pending) |
| Duty-loop OTA gain, settled vc at tt (own row) (at least 40 dB) | 41.67 (tt vc=0.65) | 41.79 (tt vc=0.75) | schematic | met |
| Duty-loop OTA gain, settled vc at ss_cold (own row) (at least 40 dB) | 41.05 (ss_cold vc=1.08) | 41.86 (ss_cold vc=0.7) | schematic | met |
| Duty-loop OTA gain, settled vc at ss_hot (own row) (at least 40 dB) | 41.22 (ss_hot vc=0.54) | 41.61 (ss_hot vc=0.68) | schematic | met |
| Duty-loop OTA gain, settled vc at ff_cold (own row) (at least 40 dB) | 41.84 (ff_cold vc=0.77) | 41.84 (ff_cold vc=0.9) | schematic | met |
| Duty-loop OTA gain, settled vc at ff_hot (own row) (at least 40 dB) | 40.74 (ff_hot vc=0.55) | 41.33 (ff_hot vc=0.7) | schematic | met |
| Adjacent gates above half supply together (own row) (at most 15 ps) | 2.328 (ff_cold flo=700000000.0) | 7.614 (ss_cold flo=960000000.0) | lo_core extracted, other blocks schematic | met |
| Spread of single high times (own row) (at most 0.02 %) | 0.007997 (ss_cold flo=960000000.0) | 0.0888 (ff_cold flo=960000000.0) | lo_core extracted, other blocks schematic | missed (pending) |
| Adjacent gates together after an en toggle, ss_cold (own row) (at most 15 ps) | 7.18 (ss_cold flo=960000000.0) | 7.18 (ss_cold flo=960000000.0) | lo_core extracted, other blocks schematic | met |
| Duty loop's release after en (own row) (15 to 60 ns) | 22.12 (ff_cold flo=960000000.0) | 44.28 (ss_hot flo=700000000.0) | lo_core extracted, other blocks schematic | met |
| I/Q pulse centre error, LO 0.7 and 0.96 GHz (own row) (-1 to 1 deg) | -0.1583 (ss_cold flo=960000000.0) | 0.5957 (ss_hot flo=960000000.0) | lo_core extracted, other blocks schematic | met |
| High time, 0.8 V square and sine 2xLO, ss_cold (own row) (24 to 26 %) | 25.13 (ss_cold flo=960000000.0 lo_amp=0.8 lo_sine=0) | 25.45 (ss_cold flo=960000000.0 lo_amp=0.8 lo_sine=1) | lo_core extracted, other blocks schematic | met |
| Centre error, 0.8 V square and sine 2xLO, ss_cold (own row) (-1 to 1 deg) | -0.1189 (ss_cold flo=960000000.0 lo_amp=0.8 lo_sine=0) | -0.05094 (ss_cold flo=960000000.0 lo_amp=0.8 lo_sine=1) | lo_core extracted, other blocks schematic | met |
| High time, 1.8 Vpp sine 2xLO, ss_hot (own row) (24 to 26 %) | 25.25 (ss_hot flo=960000000.0 lo_amp=1.8 lo_sine=1) | 25.3 (ss_hot flo=960000000.0 lo_amp=1.8 lo_sine=1) | lo_core extracted, other blocks schematic | met |
| Centre error, 1.8 Vpp sine 2xLO, ss_hot (own row) (-1 to 1 deg) | 0.5806 (ss_hot flo=960000000.0 lo_amp=1.8 lo_sine=1) | 0.5806 (ss_hot flo=960000000.0 lo_amp=1.8 lo_sine=1) | lo_core extracted, other blocks schematic | met |
| High time, 48 and 52 % 2xLO (own row) (24 to 26 %) | 24.96 (ss_cold flo=960000000.0 lo_duty=0.52) | 25.44 (ss_cold flo=960000000.0 lo_duty=0.48) | lo_core extracted, other blocks schematic | met |
| Centre error, 48 and 52 % 2xLO (own row) (-1 to 1 deg) | -0.5147 (ss_cold flo=960000000.0 lo_duty=0.52) | 0.252 (ff_cold flo=960000000.0 lo_duty=0.52) | lo_core extracted, other blocks schematic | met |
| TIA recovery from VDD (own row) (at most 200 ns) | 49.86 (ff_cold) | 92.28 (ss_cold) | schematic | met |
| High time, 20 mismatch sets (own row) (24 to 26 %) | 24.54 (ss_cold sample 14) | 25.99 (ss_cold sample 8) | lo_core extracted, other blocks schematic | met |
| I/Q centre error, 20 sets (own row) (-2 to 2 deg) | -1.584 (ss_cold sample 9) | 1.15 (ss_cold sample 3) | lo_core extracted, other blocks schematic | met |
| TIA I/Q ratio, 20 sets (own row) (-0.1 to 0.1 dB) | -0.03265 (ss_cold sample 19) | 0.05173 (tt sample 1) | schematic (tia_pair) | met |
| TIA I/Q phase, 20 sets (own row) (-0.5 to 0.5 deg) | -0.4636 (ss_cold sample 10) | 0.286 (ss_cold sample 2) | schematic (tia_pair) | met |
| High time of each phase, drawn core (24 to 26 %) | 25 (tt flo=960000000.0) | 25.46 (ss_hot flo=960000000.0) | lo_core extracted, other blocks schematic | missed (pending) |

The design does not meet its specification yet, though every binding row is met. In the sign-off
run at 333af50 the duty loop holds every phase within 24.93 to 25.44 % and inside 24 to 26 %
within 128 ns of en at every corner and LO end, S11 holds -8.89 dB or better (ff_cold, 0.7 GHz)
and the IRR at 0.9 GHz is 33.73 dB worst of 20 at ss_cold (model). phasegen's bias is up within
about 12 ns of en, a count on q holds its first pulse to the sixth fall of q, and the duty loop
starts from a preset on the narrow side, so adjacent gates are never high together for more than
7.61 ps (7.18 ps after an enable toggle at ss_cold). Each phase path now has fast fixed edges
beside its starved trim legs, which brings the I/Q centre error's spread over mismatch at ss_cold
to about 0.7 degree. What stays open: the spread of single high times reads up to 0.089 % against
0.02 % (ff_cold), worse than before the fast edges; the high-time row over mismatch holds with
0.014 % to spare (ss_cold set 8), because ss_cold's static error is unchanged; the default
simulator setting still reads the high times up to 0.12 % and the ss_cold centre error about 1
degree off a tighter reference; the loop is still moving when the rows are read (stationary
times of 250 to 449 ns after en on rx and rx_mid); and `make test` took 48.4 minutes on this machine at de404e2 (302 CPU minutes of ngspice) against its 30 minute aim. The design review (doc/design_review.rst) and the design notes give
the cause of each, and signoff/pending, which `make test` prints, lists every open item with its
figure.

## Set-up

The project needs ngspice, Magic, Netgen and KLayout, the SKY130 PDK under `PDK_ROOT`, Python 3
with NumPy, pytest, gdstk and matplotlib (requirements.txt), Icarus Verilog for the model, and
`signoff`, the project's sign-off command. The first command on a fresh clone is `make run`. It
installs the Python packages into a venv of the project's own (build/venv), draws and extracts
lo_core, and runs rx_mid at tt: the whole chain with the LO at 0.9 GHz and a tone 5 MHz above it,
then the real-number model from that corner's block simulations. The same bench at tt in the
sign-off run at 333af50 (two extracted runs on a loaded machine) printed, among its lines,

    gain_db = 23.9752, gain_db = 23.9324, s11_db = -11.3558, rin_ohm = 37.1246,
    power_mw = 16.3545, iq_phase_err_deg = -0.217639, iq_gain_err_db = -0.0427447,
    iq_irr_db = 50.1495, model_gain_db = 23.8811, model_gain_db = 23.882,
    model_gain_err_db = 0.0941284, model_gain_err_db = 0.0504489

with gain_db for I and Q in dB, S11 in dB, the input resistance, the supply power in mW, the
chain's own I/Q errors, which no row holds yet (its 50.1 dB is read on a loop that is still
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
| tests/ | pytest tests of the measurement package, their cases in tests/cases/, the check of the kit's licon.15 rule on lo_core that the sign-off's deck does not make, and the planted layout fault in tests/faults/ |
| doc/ | datasheet, results, CPU time, layout notes, design notes and the design review |
