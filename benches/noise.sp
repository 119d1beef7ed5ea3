* noise: output noise of the whole macro from .noise, 0.5 to 250 Hz
* ngspice has no periodic noise analysis, so this is the noise of the ON state with static controls.
.include common/macro_on.inc
VSIG NS NREF dc 0 ac 1

.control
* A dec grid from 0.5 Hz never lands on 250 Hz (40 a decade stops at 236.6 Hz), so the band is
* a lin grid of 0.5 Hz steps, and its ends are printed from the grid itself.
noise v(out) vsig lin 500 0.5 250 1
setplot noise2
let output_noise_uvrms=onoise_total*1e6
print output_noise_uvrms

* every device's part, for the shares of the post script
print all > noise_parts.txt

* output spectrum, for the datasheet's curve, and the band's ends
setplot previous
let band_low_hz=vecmin(real(frequency))
let band_high_hz=vecmax(real(frequency))
print band_low_hz band_high_hz
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum

* What the ADC's 1 pF holds when it samples: the whole output band, far past the follower's pole.
* This is an estimate from .noise of the static ON state, not a periodic noise analysis.
noise v(out) vsig dec 10 0.5 100meg 1
let sampled_noise_uvrms=onoise_total*1e6
print sampled_noise_uvrms
rusage time
.endc
