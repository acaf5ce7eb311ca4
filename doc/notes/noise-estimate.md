# Input-referred noise estimate

## 1 Method

The channel's noise is estimated by benches/noise.sp from `.noise` about its operating point, at threshold code 64, hysteresis code 0 and the normal servo speed (acq 00). The shaper is replaced by an independent AC source behind the port's 1 kOhm and 0.1 pF a side. The port's resistors are made noiseless, because their noise belongs to the shaper, so the figure is the channel's own. The output is o2p - o2n at the threshold stage, which sits near -117 mV at tt with the decision low and is still linear there. ngspice has no periodic noise analysis, and the clocked logic and the regenerating stage of out_driver are not represented by the linearised circuit, so the figure is an estimate.

The servo removes the signal gain below about 100 kHz but passes its own noise to o2. The output noise integrated from 1 Hz to 100 MHz is therefore divided by the gain at 1 MHz. ngspice's own input-referred total divides by the gain at each frequency, which grows without bound where the servo takes the gain away.

The bench prints noise_uv only when three checks pass:

- the rppd and rhigh test resistors each give the 4kT product of output and input noise density that a plain resistor gives, within 10 % (rppd_noise_ratio and rhigh_noise_ratio),
- the operating point is settled, with the preamplifier output within 2 mV of zero and dec and out low,
- the gain at 1 MHz is above 0.5.

The sparse solver is named in the deck because KLU refuses `.noise`. Every run logged "Using SPARSE 1.3" and reached its operating point by dynamic gmin stepping.

## 2 Results

The following table gives the figures of `signoff sim signoff/limen.toml noise --corner CORNER --samples 0` with the preamp and thr_stage extracted. Each run takes about 22 s of CPU time.

| Corner  | Gain at 1 MHz | Peak gain            | Output noise at o2 | noise_uv | rppd and rhigh ratios |
|---------|---------------|----------------------|--------------------|----------|-----------------------|
| tt      | 2.01          | 2.41 at 141 kHz      | 294 uV             | 147 uV   | 1.00, 1.00            |
| ss_cold | 2.13          | 2.63 at 126 kHz      | 307 uV             | 144 uV   | 1.00, 1.00            |
| ff_hot  | 1.83          | 2.13 at 141 kHz      | 275 uV             | 151 uV   | 1.00, 1.00            |

Most of the noise lies above 10 MHz, so the upper limit of the band sets the figure. The following table gives the output noise at o2 by band, as the bench prints it (out_1hz_100khz_uv, out_100khz_10mhz_uv and out_10mhz_100mhz_uv).

| Band              | tt     | ss_cold | ff_hot |
|-------------------|--------|---------|--------|
| 1 Hz to 100 kHz   | 52 uV  | 61 uV   | 45 uV  |
| 100 kHz to 10 MHz | 129 uV | 144 uV  | 111 uV |
| 10 MHz to 100 MHz | 259 uV | 265 uV  | 248 uV |

The noise target of 0.5 mV rms (limen discriminator architecture, section 4) is met at every corner with a factor of three to spare.
