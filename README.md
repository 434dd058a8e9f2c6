# nextquadmixer

nextquadmixer is a mixer-first quadrature receiver front end for a sub-GHz radio chip. It takes a
single-ended RF input from 0.7 to 0.96 GHz and delivers differential I and Q baseband voltages.
It is built in SKY130 with 1.8 V devices and works from 1.62 to 1.98 V and from -40 to 85 C.

Four NMOS switches, each driven by one 25 % phase of the LO, sample the RF node onto four
baseband capacitors, and two fully differential TIAs turn the baseband currents into the I and Q
outputs. The four phases come from a 2xLO clock through a static divide-by-2 and a phase
generator. An analog duty-cycle loop averages each switch-gate waveform and holds its pulse width
at 25 % against a quarter-supply tap, so that the phases neither overlap nor leave gaps over
process, supply and temperature.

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

Every figure below is from the schematic (every analog block as transistors, with junction areas
and estimated wire loads) in `signoff run signoff/nextquadmixer.toml` at commit c4a1335, at the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). No block is
drawn yet, so no figure is extracted, and the real-number model is not built yet. The full table
per corner is in doc/results.rst, and the design runs that no row judges are in
doc/recorded_runs.rst.

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| Gain at 0.9 GHz, I and Q (20 to 27 dB) | 21.51 to 21.53 | 21.51 to 21.60 | 20.79 to 20.81 | met |
| Gain at 0.7 and 0.96 GHz (20 to 27 dB) | 21.36 to 21.78 | 21.39 to 22.14 | 20.71 to 21.07 | met |
| S11 at 0.7 and 0.96 GHz (-8 dB or better) | -11.27 to -9.98 | -11.09 to -9.05 | -10.89 to -10.07 | met |
| Supply power, 0.96 GHz (18 mW) | 10.41 | | | met |
| High time of each phase (24 to 26 %) | 24.67 to 24.90 | 25.22 to 25.69 | 24.63 to 25.05 | met |
| Start-up from en (300 ns) | 106 to 138 | 176 to 357 | 49 to 82 | missed at ss_cold, 0.96 GHz |
| Output offset, worst of 20 (50 mV) | 0.31 to 20.91 | | | met |
| TIA phase margin (55 deg) | 69.6 | 71.0 | 67.6 | met |
| TIA CMFB phase margin (55 deg) | 68.8 | 69.3 | 69.4 | met |
| Reference current after a 10 us ramp (1 uA) | 19.6 | 12.6 | 28.8 | met |
| Out-of-band IIP3, stretch (+5 dBm) | 6.69 | | | met |
| IRR, model, worst of 20 (30 dB) | | | | not built (model) |
| Gain, model against transistors (1 dB) | | | | not built (model) |

The transistor-level I/Q balance of the same rx runs (one nominal run each, not the IRR row)
gives phase errors under 0.5 degrees, gain errors under 0.1 dB and an image rejection of 45.7 dB
(ss_cold) to 68.3 dB (tt). Everything that is not met or not built is listed, with its reason, in
signoff/pending, which `make test` prints.

Each whole-chain bench prints ngspice's analysis time as sim_s. In the CI run above, with every
core loaded, the whole-chain runs took 670 to 890 s each; development runs with fewer runs sharing
the machine took 370 to 490 s. Both are over the 4 CPU minutes budgeted for a whole-chain run.

## Set-up

The project needs ngspice, the SKY130 PDK under `PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command. Two commands matter:

    make run     # the whole chain at tt, LO 0.9 GHz: gain, S11, power, I/Q phase and IRR
    make test    # tables, pytest, then signoff run on every configuration in signoff/

`make test` is the test command that CI runs (`bash .ci/run` installs what it needs first). The
last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block; nqm_rx.spice and lo_core.spice are the parents |
| benches/ | ngspice decks, one a bench |
| measurement/ | the measurement package that the benches' post scripts call |
| sizing/ | scripts that build the gm/ID and delay tables (`make tables`, into build/tables) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement package, their cases in tests/cases/ |
| doc/ | datasheet, design notes and the design review |
