courail input-referred noise, unity-gain buffer
.include build/netlist/courail_estimated.spice

* supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vref_supply ref_supply 0 {vdd}

* reference current, clamped in case the iref pin is open
iref ref_supply iref 10u
dref_clamp iref ref_supply clamp

* Is is held fixed over temperature, because with n this small it would grow by decades at 125 C
.model clamp d(n=0.05 xti=0 eg=0)

* Bench resistors are noiseless, so the sum holds the amplifier alone.
rn_off n_off 0 1k noisy=0
rp_off p_off 0 1k noisy=0
rbias_monitor bias_monitor 0 1k noisy=0
rbias_out ibias_out ref_supply 100k noisy=0

* input at 0.5 V, mid-supply or vdd - 0.5 V
vin in_source 0 dc {vdd/2 + input_side*(vdd/2 - 0.5)} ac 1
rin in_source inp 50 noisy=0

xdut vdd 0 inp out out iref vdd_logic n_off p_off bias_monitor ibias_out courail

* ADC input
vmid mid 0 {vdd/2}
cload out mid 20p
rload out mid 10k noisy=0

.control
* closed-loop gain at both ends of the band
ac dec 1 10 10k
let follows = vecmin(abs(v(out))) gt 0.5 & vecmax(abs(v(out))) lt 2

noise v(out) vin dec 1 10 10k

* A buffer that does not follow its input has no input-referred noise, so it prints no figure.
let points = length(noise1.inoise_spectrum)
let noise_10hz_nv = noise1.inoise_spectrum[0]*1e9
let noise_10khz_nv = noise1.inoise_spectrum[points - 1]*1e9
if ac1.follows
  echo "noise_10khz_nv = $&noise_10khz_nv"
  echo "noise_10hz_nv = $&noise_10hz_nv"
end

* every contribution at 10 Hz and at 10 kHz, which benches/noise_contributors.py groups by device after the run
noise v(out) vin dec 1 10 10 1
setplot noise3
print all > noise_10hz.txt
noise v(out) vin dec 1 10k 10k 1
setplot noise4
print all > noise_10khz.txt
.endc
.end
