# FAITE datasheet

FAITE counts a ring oscillator whose frequency follows exp(-E0/kT), so the accumulator grows at the rate at which an Arrhenius wear-out mechanism of activation energy n·E0 consumes lifetime. You set E0 with the tap, trim it once at two temperatures, and choose n and the window for the mechanism that you track. Read acc once a day.

## Operation

Hold pd high and rst_n low at power-up. Release rst_n, set tap, n_select and window_select, then bring pd low. The window timer restarts when pd falls, and the first window opens 2^11 clk cycles (62.5 ms) later, after IOUT has settled. Windows then follow back to back. At the end of each window the logic raises the window's count to the n-th power, adds it to acc and pulses window_done for one clk cycle, with count and acc updated together 68 clk cycles after the window's last sample.

A change of n_select or window_select takes effect at the next window boundary, and the window in which it changed is discarded. A window during which pd is high is discarded too. clear, sampled on a rising clk edge, zeroes acc and overflow. overflow is sticky: it is set when acc saturates at 2^64 - 1 or when a window's count passes 65535, where the count saturates.

## Supply

Every nanoampere branch runs from vcore, a 1.4 V rail (7/3 of vref) that the macro makes from vdd, so the count follows neither the supply's level nor its ripple. Only the power-down inverter's vdd side, the ring's level shifter and the fout buffer run from vdd. The rail needs no pin and no external capacitor. In power-down vcore is tied to vdd and every branch is off.

The power-down current below is the analog macro's supply current with pd high, from `signoff sim` runs of the powerdown bench of 2026-12-24 on the circuits of 5f079d7 (the pair, translinear loop and ring extracted, the other cells schematic). The specification holds it at typical, 27 C. It is leakage, so it grows steeply with temperature.

| corner | temperature | power-down current |
|---|---|---|
| ss_cold | -20 C | 0.086 nA |
| tt | 27 C | 1.25 nA |
| tt | 100 C | 45.7 nA |
| ff_hot | 100 C | 340 nA |

## Trim

ΔV is (25 + tap) × 4 mV, and E0 is close to ΔV/1.6 at every corner. Trim at 0 C and 100 C with n = 1:

1. Measure the ring frequency at both temperatures, from at least three ring periods, or through count with windows of 250 ms or more.
2. Compute E0 = k·ln(f100/f0)/(1/273.15 K - 1/373.15 K).
3. Set tap to round((25 + tap) × 0.2 eV / E0 - 25), and measure once more. If E0 is still more than half a step (about 1.4 meV) from its target, correct again from the two measurements.

The tap that gives 0.2 eV was 48 at tt and ff_hot and 47 at ss_cold in the arrhenius runs of the clean-clone CI run that the README names.

## Window for each setting

A day at 100 C must leave acc below 2^64, and each count must stay below 65535. The table gives the longest window that meets both with a factor of two to spare on acc, from the ring frequencies at ff_hot and 100 C. `tests/test_window_table.py` checks every row.

| setting | ring at ff_hot, 100 C | n | window_select | window | count a window | acc after a day |
|---|---|---|---|---|---|---|
| tap 0 | 176.8 kHz | 1 | 6 | 250 ms | 44,210 | 1.5e10 |
| tap 0 | 176.8 kHz | 2 | 6 | 250 ms | 44,210 | 6.8e14 |
| tap 0 | 176.8 kHz | 4 | 0 | 3.9 ms | 691 | 5.0e18 |
| 0.2 eV (tap 49) | 3.405 kHz | 1 | 7 | 500 ms | 1,703 | 2.9e8 |
| 0.2 eV (tap 49) | 3.405 kHz | 2 | 7 | 500 ms | 1,703 | 5.0e11 |
| 0.2 eV (tap 49) | 3.405 kHz | 4 | 7 | 500 ms | 1,703 | 1.5e18 |

Tap 0 gives the fastest ring of any setting, so its rows bound every setting below 0.2 eV. The frequencies come from the sign-off run of commit b2866ac on the schematic ring, from the power bench at ff_hot (tap 0, fout_khz) and the arrhenius bench at ff_hot (f_hz_100 after the trim). The drawn ring runs about 8% slower than that schematic (ring_constant_extracted in the ring's own configuration), so the table errs on the safe side. The ring bench now holds a single fout edge up to 1 uA at 100 C, about 170 kHz on the schematic.

## Count noise

The count of a window varies from window to window with the noise of IOUT. The figures below are an estimate from `.noise` of IOUT on the schematic chain with the extracted pair and translinear loop, the ring replaced by its input diode, from 10 uHz to 10 kHz, carried through the model's df/dIOUT into the count of a 500 ms window at the tap that the model's trim gives (48 at tt and ff_hot, 47 at ss_cold). They leave out the ring's own jitter. They are the count_noise_rms and count_window lines of `signoff sim` runs of the model bench (model/faite_model.py, fitted at each corner) at each corner on 2026-12-24, on commit c3ffda2, whose circuits and benches are those of the CI run that the README names; those runs' model_frequency and e0_untrimmed agree with that CI run's to the README's digits. In them the poly resistors carried 0.18 to 0.39% of the noise power of IOUT.

| corner | -20 C, counts rms in a window of | 100 C, counts rms in a window of |
|---|---|---|
| tt | 0.197 in 71.7 | 2.87 in 1337.3 |
| ss_cold | 0.193 in 69.4 | 2.84 in 1286.5 |
| ff_hot | 0.226 in 83.8 | 3.17 in 1568.1 |

Flicker noise dominates, so the figure depends on the lowest frequency taken, here about once a day.

## Tap range and the day's stress

The model's figures in this section come from the model fitted at each corner, in the run of `make records` of 2026-12-23, which writes [model_records.md](model_records.md) with E0 at every tap. On the model, E0 of IOUT runs from about 0.06 eV at tap 0 to 0.23 eV at tap 63 at tt, in steps of 1.2 to 3.0 meV, so at tt the 0.1 to 0.2 eV range is covered in steps finer than 5 meV; the model is fitted at taps 41 and 57, so its figures at the other taps are extrapolated. The whole macro's ring at tap 0, timed at 1.62 V in `signoff sim` runs of the supply_sensitivity bench at 0 and 100 C on 2026-12-24 (commit 14a471e), gave E0 of the count of 0.0784 eV at tt and 0.1021 eV at ss_cold by the Trim section's formula. At ss_cold a trim of the count for 0.1 eV therefore ends at tap 0, 2 meV above its target, with no code to spare; the model gives 0.0612 eV of IOUT there, and at tap 0 and the cold end the ring's input diode also lowers IOUT (iout_compliance, open in signoff/pending). No row of sign-off holds E0 at tap 0. At the trimmed tap, ln f at 1 C steps from -20 to 100 C lies within 0.017 to 0.026 of its fitted line.

Over a day that climbs linearly from 30 to 90 C and comes back, acc at the trimmed tap with 500 ms windows reads more stress than the ideal Arrhenius integral, both taken relative to a day at 60 C:

| Ea, eV | n | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.2 | 1 | +0.18% | +0.20% | +0.23% |
| 0.4 | 2 | +0.53% | +0.64% | +0.54% |
| 0.8 | 4 | +1.58% | +1.98% | +1.44% |

## Curves

`make plots` draws these from a whole sign-off run of signoff/faite.toml and from the model's records. The PNGs below were drawn from the clean-clone run of dd89cbb (pair, translinear loop and ring extracted, the other cells schematic) and from the `make records` run of 2026-12-23 (the model).

![ln f against 1/kT at the trimmed 0.2 eV tap](curve_arrhenius.png)
![IOUT after enable](curve_startup.png)
![Servo loop gain](curve_servo_loop.png)
![E0 against tap, on the model](curve_e0_tap.png)
![A day's stress against the ideal integral, on the model](curve_day_stress.png)

The drawn cells are in [layout_faite_pair.png](layout_faite_pair.png), [layout_faite_translinear.png](layout_faite_translinear.png) and [layout_faite_ring.png](layout_faite_ring.png). The loop gains of the ladder loop, the rail regulator and the sb follower are not drawn. Their margins and DC gains are in the README's results.
