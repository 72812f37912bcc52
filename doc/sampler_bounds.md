# Signoff sampler bounds

The bench `benches/sampler_amber_inv_1.sp` measures the size of the mismatch with signoff's own sampling, which draws the kit's AGAUSS values and never sees the flattened models. In each of 200 samples it bisects both strikes of amber_inv_1 from [0, 60 fC] to 0.015 fC with the project's pulse, window, flip rule and 0.5 ps step. It prints each Qcrit in fC (`qcrit_a0_fc`, `qcrit_a1_fc`) and normalised by the project's Monte Carlo mean and sigma (`qcrit_a0_norm`, `qcrit_a1_norm`). signoff accepts the figures in fC without a row. The pfet decides state a0 and the nfet decides state a1 (in the project's draws below, the correlation of Qcrit with that device's z is 0.9999 in magnitude, and with the other device's 0.02), so each device type is held by its own pair of rows.

The bench reads the Monte Carlo figures from `build/mc/sampler.spice`, which `bin/amber-upset mc` must write before `signoff run`. Without the file the four rows fail.

| Parameter | Meaning |
|---|---|
| `au_mc_amber_inv_1_y_a0_mean` | mean of Qcrit of Y in state a0, fC |
| `au_mc_amber_inv_1_y_a0_sigma` | standard deviation of the same, fC |
| `au_mc_amber_inv_1_y_a1_mean` | mean of Qcrit of Y in state a1, fC |
| `au_mc_amber_inv_1_y_a1_sigma` | standard deviation of the same, fC |

| Row | Statistic of the normalised Qcrit over 200 samples | Bounds |
|---|---|---|
| `sampler_amber_inv_1_y_a0_mean`, `sampler_amber_inv_1_y_a1_mean` | mean | -0.35 to 0.35 |
| `sampler_amber_inv_1_y_a0_sigma`, `sampler_amber_inv_1_y_a1_sigma` | sample standard deviation | 0.75 to 1.33 |

## Measured spread

The signoff figures come from `signoff sim -j 3 signoff/amber.toml sampler_amber_inv_1 --samples 200`, which took 43 s on three cores and 65 s on two. The project's figures come from 200 decks of `amber::deck::qcrit` on the flattened tt_mm models with `-mismatch {XMN0 {mm_vth0 ZN} XMP0 {mm_vth0 ZP}}`, where z was drawn with `amber::random::stream 1 0` and `amber::random::normals`, run through `amber::pool::run -jobs 3`. The sampling noise is the standard error from 200 samples, with each side's measured kurtosis for the standard deviation.

| Strike | Sampler | Mean fC | Noise of mean fC | Std fC | Noise of std fC |
|---|---|---|---|---|---|
| a0 | signoff | 14.498 | 0.021 | 0.300 | 0.015 |
| a0 | project | 14.469 | 0.021 | 0.296 | 0.015 |
| a1 | signoff | 25.217 | 0.089 | 1.264 | 0.069 |
| a1 | project | 25.228 | 0.082 | 1.163 | 0.063 |

The noise of a mean is 0.071 of the standard deviation on either side, and the noise of a standard deviation is 0.050 to 0.054 of it. Both sides add, so the normalised mean has a noise of about 0.10 and the normalised sigma a relative noise of about 0.075. The mean bounds lie 3.3 to 3.5 noise deviations from 0. The sigma bounds are a factor of 1.33 either side of 1, which is 3.7 to 4.0 times the relative noise in the logarithm. Sampling alone therefore fails a row rarely. With the project's figures in `build/mc/sampler.spice`, `signoff run -j 3 signoff/amber.toml --only spec` passed all four rows.

| Strike | Normalised mean | Normalised sigma |
|---|---|---|
| a0 | 0.101 ± 0.101 | 1.017 ± 0.074 |
| a1 | -0.010 ± 0.104 | 1.087 ± 0.084 |

Note that the a1 sigma lies 2.9 noise deviations under its upper bound. The project's draw of z for XMN0 had a standard deviation of 0.955, which lowers its a1 spread, so a new draw of the Monte Carlo moves this figure.

## A factor of 2 in one device type

A flattener that scales one device type's mismatch scales the spread of the strike that device decides, and leaves the other strike alone. To show this, the same 200 z vectors were run with the entry of one device multiplied by 2 or by 1/2, and signoff's samples were normalised by the result.

| Project mismatch | a0 normalised mean | a0 normalised sigma | a1 normalised mean | a1 normalised sigma |
|---|---|---|---|---|
| as drawn | 0.101 | 1.017 | -0.010 | 1.087 |
| pfet × 2 | 0.080 | 0.509 | -0.011 | 1.086 |
| pfet × 1/2 | 0.146 | 2.030 | -0.010 | 1.087 |
| nfet × 2 | 0.102 | 1.017 | -0.065 | 0.543 |
| nfet × 1/2 | 0.100 | 1.017 | 0.086 | 2.175 |

Each scaled case puts the sigma of its own strike at least 4.6 noise deviations outside a bound, so the sigma rows catch it. The normalised means move by at most 0.1, because Qcrit is nearly linear in z over these spreads, so the mean rows catch a shift of the nominal model and not a scale error. A pfet error is invisible to the a1 rows and an nfet error to the a0 rows, which is why both strikes are bisected.
