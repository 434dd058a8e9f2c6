* tia_noise: one TIA's differential output noise at the IF, from the mixer's baseband source

.param rsource=780 fif=5e6
.csparam fif={fif}

* supplies and references, as in tia_pair
vsup vdd 0 {vdd}
ven en 0 {vdd}
rvcm1 vdd vcm 30k
rvcm2 vcm 0 10k
ibias ibias 0 dc 80u

* mixer source as its Norton equivalent, open for the common mode
* The source resistor is noiseless, so the output holds the TIA's own noise only (Rf, the
* amplifier and the common-mode sense). The nf estimate adds the source and the switches.
xdut inp inn outp outn vcm ibias en vdd 0 tia
rsource inp inn {rsource} noisy=0
isignal inn inp dc 0 ac 1
cloadp outp 0 1p
cloadn outn 0 1p

.nodeset v(outp)={vdd/4} v(outn)={vdd/4} v(xdut.vcms)={vdd/4}

* No KLU here, because it breaks .noise.
.control
op
noise v(outp,outn) isignal lin 1 $&fif $&fif
setplot noise1
let out_nv = 1e9*onoise_spectrum
let in_pa = 1e12*inoise_spectrum
echo "tia_onoise_nv = $&out_nv"
echo "tia_inoise_pa = $&in_pa"
shell python3 $ROOT/measurement/cpu.py
.endc
.end
