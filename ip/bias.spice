* Constant-gm current reference with start-up, mirrors and vcm tap

.subckt bias en ibias_tia_i ibias_tia_q ibias_dcc vcm vdd vss

* Enable complement
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS mirror
* Low-Vt devices leave the K = 4 side about 0.6 V of drain headroom at ss_cold.
xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS pair, unit W = 8 um L = 1 um at 20 uA
* Moderate inversion at 2.5 uA/um (build/tables/nfet_01v8_tt.csv, L = 1 um, gm/ID near 12).
* The core runs at 20 uA a branch because the TIA outputs load ng with 64 um2 of gate, which
* at 10 uA held the outputs 60 ns from en to within 1 % at ss_cold.
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2a pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2c pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2d pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* About 3.8 kohm sets 20 uA a branch at tt. N-diffusion, because its temperature coefficient
* (1.4e-3/K against 0.5e-3/K for high_po) lifts the dcc output at ss_cold from 12.6 to
* 14.9 uA and trims ff_hot from 28.8 to 24.1 uA. Its mismatch does not matter here.
xrs ns vss vss sky130_fd_pr__res_generic_nd w=1 l=31.75

* Start-up
* The weak pull-up only wins while the core carries no current. Once the sense device
* mirrors 20 uA, node su sits at ground and the kick device is off.
xsup su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsen su ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrst su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down clamps
xpgoff pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ng's clamp is the narrowest device, so ng falls over 2 to 5 ns. Pulled down in under a
* nanosecond, the pair's channel charge drove ns 0.12 V below ground at ff_cold, and ngspice
* stopped with "Timestep too small" where the n-diffusion resistor's junction diode came back
* through 0.1 V of forward bias. ns now dips to -64 mV at ff_cold. A clamp device on ns did
* the same but shifted every later device's mismatch draw.
xngoff ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Outputs, 80 uA for each TIA and 20 uA for dcc
* Each TIA output is four units in two devices, 32 um2 together, so that the I and Q
* currents stay within about 0.7 % of each other. The TIA's own diode is the larger share.
xoia ibias_tia_i ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xoib ibias_tia_i ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xoqa ibias_tia_q ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xoqb ibias_tia_q ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xod ibias_dcc ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcm tap at a quarter of the supply
* The string has no power-down switch because the TIAs hold their inputs and outputs at vcm
* while en is low. It draws about 10 uA at all times.
xrv1 vdd vt1 vss sky130_fd_pr__res_high_po w=1 l=137
xrv2 vt1 vt2 vss sky130_fd_pr__res_high_po w=1 l=137
xrv3 vt2 vcm vss sky130_fd_pr__res_high_po w=1 l=137
xrv4 vcm vss vss sky130_fd_pr__res_high_po w=1 l=137
* 2 pF keeps the kick from the eight TIA holds at en under 2 mV.
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Wire loads
cw_pg pg vss 5f
cw_ng ng vss 5f
* The three outputs run to the TIAs and dcc across the die.
cw_ibias_tia_i ibias_tia_i vss 20f
cw_ibias_tia_q ibias_tia_q vss 20f
cw_ibias_dcc ibias_dcc vss 20f
cw_vcm vcm vss 20f

.ends bias
