matched 3 dB pi attenuator for the S-parameter and noise figure measurement

* Every resistor is held at 290 K, so the noise figure reads exactly the
* attenuation at any simulation temperature.
.param sim_temp=27
.param hold_290k={16.85 - sim_temp}
.param zref=50
.param rshunt={zref*(3 + 2*sqrt(2))}
.param rseries={zref/(2*sqrt(2))}
.temp {sim_temp}

.subckt pad a b
R1 a 0 {rshunt} dtemp={hold_290k}
R2 a b {rseries} dtemp={hold_290k}
R3 b 0 {rshunt} dtemp={hold_290k}
.ends pad

* S-PARAMETERS
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
V2 port2 0 dc 0 ac 0 portnum 2 z0 50
XSP port1 port2 pad

* NOISE
* The z0 of a port source makes no noise, so .noise takes its own copy with a
* source resistor at 290 K and a noiseless load.
VIN source 0 dc 0 ac 1
RS source noise_in {zref} dtemp={hold_290k}
XNOISE noise_in noise_out pad
RL noise_out 0 {zref} noisy=0

.control
sp lin 200 100meg 20g
let Rbase = 50
wrs2p attenuator.s2p

noise v(noise_out) VIN lin 21 3g 5g
setplot noise1
wrdata attenuator_noise.txt inoise_spectrum
.endc

.end
