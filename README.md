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
on a clean clone with an empty HOME, CI wall time 6457 s) at commit bb57e0d. Every row whose bench holds lo_core runs
on its extraction (layout/lo_core.py, Magic, with the parallel fingers merged by
layout/merge_fingers.py), with dcc, bias, rfin and the TIAs as schematics, at the five corners tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C), ff_cold (ff, 1.98 V,
-40 C) and ff_hot (ff, 1.98 V, 85 C). The crossed supply pairs are rows of the project's own. The
TIA rows run on the schematic, and the IRR and model rows come from the real-number model
(doc/model.rst). The full table per corner is in doc/results.rst, the datasheet is
doc/datasheet.rst, the design runs that no row judges are in doc/recorded_runs.rst, and the CPU
time of every bench is in doc/cpu_time.rst. The commits after bb57e0d change only documents, the
pending list's reasons, one comment and a same-valued constant in benches/block_runs.py.

| Row (limit) | Least | Greatest | Netlist | Status |
|---|---|---|---|---|
| Gain at LO 0.9 GHz, tt (20 to 27 dB) | 23.88 (tt) | 24.05 (tt) | lo_core extracted, other blocks schematic | met |
| Gain at LO 0.9 GHz (20 to 27 dB) | 23.29 (ff_hot) | 24.24 (ss_cold) | lo_core extracted, other blocks schematic | met |
| Gain, LO 0.7 and 0.96 GHz (20 to 27 dB) | 23.23 (ff_hot flo=960000000.0) | 24.43 (ss_cold flo=700000000.0) | lo_core extracted, other blocks schematic | met |
| S11, LO 0.7 and 0.96 GHz (at most -8 dB) | -13.15 (ss_cold flo=700000000.0) | -8.867 (ff_cold flo=700000000.0) | lo_core extracted, other blocks schematic | met |
| Supply power, LO 0.96 GHz (at most 18 mW) | 15.68 (tt flo=960000000.0) | 15.68 (tt flo=960000000.0) | lo_core extracted, other blocks schematic | met |
| High time of each phase (24 to 26 %) | 24.58 (ss_hot flo=700000000.0) | 25.48 (ss_cold flo=700000000.0) | lo_core extracted, other blocks schematic | met |
| Start-up from en (at most 300 ns) | 3.836 (ff_cold flo=700000000.0) | 227.5 (ss_hot flo=700000000.0) | lo_core extracted, other blocks schematic | met |
| Output offset, worst of 20 (at most 50 mV) | 0.03793 (tt sample 1) | 20.6 (tt sample 13) | lo_core extracted, other blocks schematic | met |
| TIA loop phase margin (at least 55 deg) | 67.12 (ff_cold) | 76.16 (ss_hot) | schematic | met |
| TIA CMFB phase margin (at least 55 deg) | 67.5 (ff_cold) | 71.32 (ss_cold) | schematic | met |
| Reference current after ramp (at least 1 uA) | 12.57 (ss_cold) | 28.84 (ff_hot) | schematic | met |
| IRR at 0.9 GHz, model, worst of 20 (at least 30 dB) | 32.42 (ss_cold sample 12) | 66.74 (ss_cold sample 9) | model | met |
| Model gain against transistors (at most 1 dB) | 0.02601 (tt) | 0.3855 (ff_cold) | model against transistors | met |
| Out-of-band IIP3 (stretch) (at least 5 dBm) | 6.259 (tt) | 6.259 (tt) | lo_core extracted, other blocks schematic | stretch, met |
| DSB noise figure, estimate (stretch) (at most 8 dB) | 11.94 (tt) | 11.94 (tt) | estimate, model and TIA .noise | stretch, missed |
| Model gain, ideal phases (own row) (20 to 27 dB) | 23.67 (ff_hot) | 24.59 (ss_cold) | model | met |
| Gain at 0.9 GHz, ss, 1.98 V, -40 C (own row) (20 to 27 dB) | 24.82 (ss_cold vdd=1.98) | 24.96 (ss_cold vdd=1.98) | lo_core extracted, other blocks schematic | met |
| Gain at 0.9 GHz, ff, 1.62 V, 85 C (own row) (20 to 27 dB) | 22.28 (ff_hot vdd=1.62) | 22.42 (ff_hot vdd=1.62) | lo_core extracted, other blocks schematic | met |
| S11 at 0.9 GHz, ss, 1.98 V, -40 C (own row) (at most -8 dB) | -11.87 (ss_cold vdd=1.98) | -11.87 (ss_cold vdd=1.98) | lo_core extracted, other blocks schematic | met |
| S11 at 0.9 GHz, ff, 1.62 V, 85 C (own row) (at most -8 dB) | -10.73 (ff_hot vdd=1.62) | -10.73 (ff_hot vdd=1.62) | lo_core extracted, other blocks schematic | met |
| High time at 0.96 GHz, ss, 1.98 V, -40 C (own row) (24 to 26 %) | 25.06 (ss_cold flo=960000000.0 vdd=1.98) | 25.12 (ss_cold flo=960000000.0 vdd=1.98) | lo_core extracted, other blocks schematic | met |
| High time at 0.96 GHz, ff, 1.62 V, 85 C (own row) (24 to 26 %) | 25.06 (ff_hot flo=960000000.0 vdd=1.62) | 25.15 (ff_hot flo=960000000.0 vdd=1.62) | lo_core extracted, other blocks schematic | met |
| Duty-loop OTA gain at vc = 1.105 V (own row) (at least 40 dB) | 31.59 (ss_hot vc=1.105) | 41.13 (ff_cold vc=1.105) | schematic | missed (pending) |
| Duty-loop OTA gain, settled vc at tt (own row) (at least 40 dB) | 41.32 (tt vc=0.94) | 41.78 (tt vc=0.77) | schematic | met |
| Duty-loop OTA gain, settled vc at ss_cold (own row) (at least 40 dB) | 41.39 (ss_cold vc=1.03) | 41.83 (ss_cold vc=0.7) | schematic | met |
| Duty-loop OTA gain, settled vc at ss_hot (own row) (at least 40 dB) | 41.24 (ss_hot vc=0.54) | 41.6 (ss_hot vc=0.65) | schematic | met |
| Duty-loop OTA gain, settled vc at ff_cold (own row) (at least 40 dB) | 37.99 (ff_cold vc=1.27) | 41 (ff_cold vc=1.12) | schematic | missed (pending) |
| Duty-loop OTA gain, settled vc at ff_hot (own row) (at least 40 dB) | 35.93 (ff_hot vc=1.09) | 40.17 (ff_hot vc=0.94) | schematic | missed (pending) |
| Adjacent gates above half supply together (own row) (at most 15 ps) | 0 (ss_hot flo=700000000.0) | 36.51 (ss_cold flo=960000000.0) | lo_core extracted, other blocks schematic | missed (pending) |
| TIA recovery from VDD (own row) (at most 200 ns) | 63.81 (ff_hot) | 96.73 (tt) | schematic | met |
| High time, 20 mismatch sets (own row) (24 to 26 %) | 24.34 (tt sample 12) | 26.08 (ss_cold sample 13) | lo_core extracted, other blocks schematic | missed (pending) |
| I/Q centre error, 20 sets (own row) (-2 to 2 deg) | -0.9716 (tt sample 16) | 2.136 (ss_cold sample 17) | lo_core extracted, other blocks schematic | missed (pending) |
| TIA I/Q ratio, 20 sets (own row) (-0.1 to 0.1 dB) | -0.04507 (tt sample 17) | 0.02435 (tt sample 5) | schematic (tia_pair) | met |
| TIA I/Q phase, 20 sets (own row) (-0.5 to 0.5 deg) | -0.3907 (ss_cold sample 11) | 0.3979 (ss_cold sample 14) | schematic (tia_pair) | met |
| High time of each phase, drawn core (24 to 26 %) | 24.58 (ss_hot flo=700000000.0) | 25.48 (ss_cold flo=700000000.0) | lo_core extracted, other blocks schematic | missed (pending) |

The design does not meet its specification yet, though every binding row is met. In the sign-off
run at bb57e0d (a clean clone, the circuits of 59fcf0e) the duty loop holds every phase within
24.58 to 25.48 % and settles within 227.5 ns at every corner and LO end, S11 holds -8.87 dB or
better and the IRR at 0.9 GHz is 32.42 dB worst of 20 at ss_cold (model), where it missed with
28.56 dB before the phase paths were restored (lo_core extracted, other blocks schematic). The
supply power is 15.68 mW at tt. What stays open: at ss_cold two of 80 mismatch high times lie
just over 26 % (26.08 % worst) and one centre error over 2 degrees (2.14), adjacent gates overlap
for up to 36.5 ps after en at ss_cold, before the loop is released, and the dcc OTA gives under
40 dB at the points where the previous design settled. The design review (doc/design_review.rst)
and the design notes give the cause of each, and signoff/pending, which `make test` prints, lists
every open item with its figure.

The drawn core, lo_core (layout/lo_core.py, `make gds`), measures 185.4 x 92.1 um (17,067 um2),
the bounding box of its GDS as `make gds` draws it at 59fcf0e. It is mirrored about the divider, with the four phase paths drawn as one cell and the
clock buffer and divider in two rows between the path halves. The layout notes (doc/layout.rst)
give the extracted wire loads against the design loads. The whole IP, not drawn, is estimated at
about 0.10 mm2 before the routing between blocks, most of it MIM capacitance (datasheet, Area).

## Set-up

The project needs ngspice, Magic, Netgen and KLayout, the SKY130 PDK under `PDK_ROOT`, Python 3
with NumPy, pytest, gdstk and matplotlib (requirements.txt), Icarus Verilog for the model, and
`signoff`, the project's sign-off command. The first command on a fresh clone is `make run`. It
installs the Python packages into a venv of the project's own (build/venv), draws and extracts
lo_core, and runs the whole chain at tt with the LO at 0.9 GHz and a tone 5 MHz above it. On a
clean clone of ad8d23c with an empty HOME it took 5 minutes (with eight other simulations on
the machine) and printed, among the bench's lines,

    rx_mid tt vdd=1.8: cpu_s=247.05, gain_db=23.878..23.901, s11_db=-11.473, rin_ohm=38.257,
    power_mw=14.482, iq_phase_err_deg=-0.035109, iq_gain_err_db=0.022574, iq_irr_db=57.49

with gain_db for I and Q in dB, S11 in dB, the input resistance, the supply power in mW and the
I/Q errors, then a line for each row that this bench holds. The other commands are:

    make gds     # the drawn core, build/gds/lo_core.gds, and its LVS netlists in build/lvs
    make extract # its extraction, build/extracted/lo_core_merged.spice, which the rows simulate
    make test    # tables, extraction, pytest, then signoff run on every configuration in signoff/
    make plots   # the datasheet's plots from the last sign-off run, into doc/plots (COMMIT= names it)

`make test` is the test command that CI runs (`bash .ci/run` installs what it needs first). The
last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which `make test` prints.

Note that the crossed supply rows (ss_cold at 1.98 V, ff_hot at 1.62 V) sit on the phase and
rx_mid benches, so `signoff sim ... --corner C` runs those benches at three supplies unless
`--at vdd=` names one.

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
