* pedestal input
* Written by stimuli.py; edit that script, not this file.
vsig vin_source 0 pwl(
+ 0.0000n 0.258333 1.0000n 0.258333 1.1000n 0.258333 11.0000n 0.258333 11.1000n 0.258333 21.0000n 0.258333
+ 21.1000n 0.258333 31.0000n 0.258333 31.1000n 0.258333 41.0000n 0.258333 41.1000n 0.258333 51.0000n 0.258333
+ 51.1000n 0.258333 61.0000n 0.258333 61.1000n 0.258333 71.0000n 0.258333 71.1000n 0.258333 81.0000n 0.258333
+ 81.1000n 0.258333 91.0000n 0.258333 91.1000n 0.258333 101.0000n 0.258333 101.1000n 0.316667 111.0000n 0.316667
+ 111.1000n 0.375000 121.0000n 0.375000 121.1000n 0.433333 131.0000n 0.433333 131.1000n 0.491667 141.0000n 0.491667
+ 141.1000n 0.550000 151.0000n 0.550000 151.1000n 0.608333 161.0000n 0.608333 161.1000n 0.666667 171.0000n 0.666667
+ 171.1000n 0.725000
+ )
