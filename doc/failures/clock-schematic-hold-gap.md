# Hold gap trimmed on the schematic core

The hold ramp's MIM was first trimmed on scratch func decks that held the core's schematic, for a
hold gap of 107 ps or more. The recorded run on the extracted core (`make clock-wiring`, clean half)
then read 97 ps at ss_hot_bcs and 98 ps at sf_low, against the 100 ps target, while every gap of the
ADC window held.

Cause: the drawn core's wiring slows both bootstraps' turn-off. With the same clock driver, the
hold gap was 8 to 11 ps shorter on the extracted core than on the schematic, because it is counted
from the TG's NMOS turning off, and the bypass delay 13 to 18 ps longer (scratch decks at ss_hot,
ss_hot_bcs and sf_low).

Fix: the hold MIM went from 44 fF to 50 fF, trimmed on scratch decks that hold the extracted core
(from the recorded run's own cells), which agreed with the recorded figures within 1 ps.
