# Design runs

These runs are outside CI. Each was made with the make target named in its heading, on the
schematic of this commit, and printed the figures below. They are the runs that the design review
asks for (R1, R2, R4, R5) and the control case of the technique.

## Switches (`make switches`)

TG resistance at seven levels, bypass resistance at VM, VM and the gate-source voltage of each
bootstrapped switch, 3 ns into a track phase that follows one hold phase. The resistances come from
a 100 uA probe current.

| Input (V) | R_TG tt (ohm) | R_TG ss_cold (ohm) | VGS TG tt (V) | VGS TG ss_cold (V) |
|---|---|---|---|---|
| 0.375 | 20.6 | 27.4 | 1.067 | 0.970 |
| 0.433 | 21.1 | 28.4 | 1.063 | 0.966 |
| 0.492 | 21.5 | 29.4 | 1.059 | 0.962 |
| 0.550 | 21.9 | 30.5 | 1.055 | 0.958 |
| 0.608 | 22.2 | 31.4 | 1.051 | 0.955 |
| 0.667 | 22.5 | 32.2 | 1.047 | 0.951 |
| 0.725 | 22.7 | 32.8 | 1.043 | 0.947 |

| Figure | tt | ss_cold | Plan |
|---|---|---|---|
| VM (V) | 0.431 | 0.503 | at most 0.6 at ss_cold |
| Bypass resistance at VM (ohm) | 56.2 | 76.3 | at most 90 at ss_cold |
| Bypass VGS (V) | 1.086 | 0.982 | about 0.85 vdd |

## Noise (`make noise`)

Small-signal .noise of the network, amplifier and bias at tt, 27 C and 85 C. In hold the noise of
out is integrated from 100 kHz to 100 GHz; in track the noise of v(y, out) stands for the charge
that the bypass freezes on C2. In track the bootstrapped gates have no DC point and settle near
vdd, so the switch resistances are higher than in a clocked run (their kT/C noise does not depend
on the resistance). These are estimates from .noise, not a sampled-noise analysis.

| State | 27 C (uV rms) | 85 C (uV rms) | Largest shares at 85 C (uV rms) |
|---|---|---|---|
| hold, at out | 101.7 | 114.1 | M3 59.4, M1 54.3, M4 45.1, bias reference 32.4, booster 29.8 |
| track, frozen | 71.9 | 79.5 | bypass 49.0, M1 28.0, TG NMOS 27.5, bias reference 25.5, M4 22.5 |

The two states together give about 139 uV at 85 C against the 200 uV of the noise row, which the
model must confirm. The hold figure counts the bench's ADC switch (24 uV at 27 C), which is the
ADC's.

## SFDR at a tenth of the frequency (`make sfdr-slow`)

The sfdr bench with 3 cycles in 64 samples (4.6875 MHz, the coherent frequency nearest 4.84 MHz).

| Corner | SFDR (dB) | HD2 (dBc) | HD3 (dBc) | SFDR at 48.4375 MHz (dB) |
|---|---|---|---|---|
| tt | 79.6 | -79.6 | -86.3 | 58.2 |
| ss_hot | 80.6 | -80.6 | -89.7 | 53.7 |

HD2 falls by 21 to 27 dB for the tenfold drop in frequency, so at 48 MHz the TG's resistance term
(20 dB per decade) and the amplifier's square-law term (40 dB per decade) are of similar size.

## Control case (`make pedestal-figure`)

The pedestal curve at tt of GOUSH and of a copy with the planted fault tg_opens_first, which opens
the TG before the bypass and so samples on the TG, from one run of the target.

![Pedestal of GOUSH and of the control case](pedestal_control.png)

| Circuit | Pedestal change (mV) |
|---|---|
| GOUSH | 0.022 |
| TG opening first | 0.313 |

The Miller hold divides the input-dependent part of the pedestal by 14.2. The control case is
already small because the TG's NMOS is bootstrapped, so its channel charge hardly depends on the
input.

## Loop bench against an AC analysis

The loop bench measures the loop gain from pulse responses because the bootstrapped gates have no
DC point in track. In hold they do, so the hold loop was also taken with a plain .ac analysis and
Middlebrook's double injection, with inductors as the DC paths of the floating nodes (a scratch
deck, not in the project). At tt it gave a unity-gain frequency of 716 MHz and 87.8 degrees of
margin, against 720 MHz and 87.2 degrees from the loop bench on the same circuit (before the bypass
was widened to 14 um).
