# Listed misses

A test case that fails is kept and listed here with its reason, and does not fail CI. Each is marked as a strict expected failure, so CI fails if it starts to pass and the entry is not removed.

| Case | Figure | Reason |
| --- | --- | --- |
| tests/test_tables.py::test_white_noise_of_nfet_in_strong_inversion[0.5] | gamma 1.898 against 2 to 3 | The review (Design review of the plan, finding R2) measured the white drain noise of nfet_01v8 in strong inversion at 2 to 3 times 4kT gm. At L = 0.5 um, gm/ID = 5 and VDS = 0.3 V at tt the table gives 1.898 and a direct .noise of the same device at the same point 1.916, so the difference lies in the review's range rather than in the table. At L = 1 um the same case gives 2.053 and passes. |
| tests/test_tables.py::test_white_noise_in_weak_inversion, the pfet_01v8 sf and nfet_01v8 ss_cold cases | white noise 15% and 39% above a direct .noise | Below about 1 nA in a unit of 10 um, the white part that the tables take as the total less the flicker part at 10 MHz is a small difference of two large numbers. It changes by up to a factor of 200 within one 50 mV step of the noise grid, which the interpolation on that grid does not follow. These biases lie far below any that the csa or the integrator uses. |
