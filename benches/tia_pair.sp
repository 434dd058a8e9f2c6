* tia_pair: I and Q TIAs, each with its own mismatch, closed loop at 5 MHz

.param rsource=780 fif=5e6
.csparam fif={fif}

* supplies and references
vsup vdd 0 {vdd}
ven en 0 {vdd}

* bias cell
* Each TIA takes its current from its own output of the bias cell, and both take vcm from it.
* dcc's output ends in a diode like dcc's own mirror input.
xbias en ibiasi ibiasq ibias_dcc vcm vdd 0 bias
xldd ibias_dcc ibias_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* mixer source as its Norton equivalent, open for the common mode
* Both cells see the same stimulus and bench resistors that draw no mismatch,
* so any difference between them is the cells' own and that of their bias outputs.
xtiai inpi inni outpi outni vcm ibiasi en vdd 0 tia
rsourcei inpi inni {rsource}
isignali inni inpi dc 0 ac 1u
cloadpi outpi 0 1p
cloadni outni 0 1p

xtiaq inpq innq outpq outnq vcm ibiasq en vdd 0 tia
rsourceq inpq innq {rsource}
isignalq innq inpq dc 0 ac 1u
cloadpq outpq 0 1p
cloadnq outnq 0 1p

* operating point guess, the outputs at vcm as in tia_ac
.nodeset v(outpi)={vdd/4} v(outni)={vdd/4} v(xtiai.vcms)={vdd/4}
.nodeset v(outpq)={vdd/4} v(outnq)={vdd/4} v(xtiaq.vcms)={vdd/4}

.control
op
let vocm_i_mv = 500*(v(outpi) + v(outni))
let vocm_q_mv = 500*(v(outpq) + v(outnq))
echo "vocm_i_mv = $&vocm_i_mv"
echo "vocm_q_mv = $&vocm_q_mv"

ac lin 1 $&fif $&fif
let zi = (v(outpi) - v(outni))/1e-6
let zq = (v(outpq) - v(outnq))/1e-6
let zt_i_db = db(zi)
let zt_i_deg = 180/pi*cph(zi)
let zt_q_db = db(zq)
let zt_q_deg = 180/pi*cph(zq)
let zt_ratio_db = db(zi/zq)
let zt_phase_diff_deg = 180/pi*cph(zi/zq)
echo "zt_i_db = $&zt_i_db"
echo "zt_i_deg = $&zt_i_deg"
echo "zt_q_db = $&zt_q_db"
echo "zt_q_deg = $&zt_q_deg"
echo "zt_ratio_db = $&zt_ratio_db"
echo "zt_phase_diff_deg = $&zt_phase_diff_deg"

* loaded amplifier gain of each TIA, for the model's input impedance
let ai = (v(outpi) - v(outni))/(v(inpi) - v(inni))
let aq = (v(outpq) - v(outnq))/(v(inpq) - v(innq))
let amp_i_db = db(ai)
let amp_i_deg = 180/pi*cph(ai)
let amp_q_db = db(aq)
let amp_q_deg = 180/pi*cph(aq)
echo "amp_i_db = $&amp_i_db"
echo "amp_i_deg = $&amp_i_deg"
echo "amp_q_db = $&amp_q_db"
echo "amp_q_deg = $&amp_q_deg"
shell python3 $ROOT/measurement/cpu.py
.endc
.end
