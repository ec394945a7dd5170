* step input
* Written by stimuli.py; edit that script, not this file.
vsig vin_source 0 pwl(
+ 0.0000n 0.375000 1.0000n 0.375000 1.1000n 0.375000 11.0000n 0.375000 11.1000n 0.375000 21.0000n 0.375000
+ 21.1000n 0.375000 31.0000n 0.375000 31.1000n 0.725000 41.0000n 0.725000 41.1000n 0.725000 51.0000n 0.725000
+ 51.1000n 0.375000
+ )
