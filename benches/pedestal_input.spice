* pedestal input
* Written by stimuli.py; edit that script, not this file.
vsig vin_source 0 pwl(
+ 0.0000n 0.550000 1.0000n 0.550000 1.1000n 0.550000 11.0000n 0.550000 11.1000n 0.550000 21.0000n 0.550000
+ 21.1000n 0.375000 31.0000n 0.375000 31.1000n 0.375000 41.0000n 0.375000 41.1000n 0.375000 51.0000n 0.375000
+ 51.1000n 0.433333 61.0000n 0.433333 61.1000n 0.433333 71.0000n 0.433333 71.1000n 0.433333 81.0000n 0.433333
+ 81.1000n 0.491667 91.0000n 0.491667 91.1000n 0.491667 101.0000n 0.491667 101.1000n 0.491667 111.0000n 0.491667
+ 111.1000n 0.550000 121.0000n 0.550000 121.1000n 0.550000 131.0000n 0.550000 131.1000n 0.550000 141.0000n 0.550000
+ 141.1000n 0.608333 151.0000n 0.608333 151.1000n 0.608333 161.0000n 0.608333 161.1000n 0.608333 171.0000n 0.608333
+ 171.1000n 0.666667 181.0000n 0.666667 181.1000n 0.666667 191.0000n 0.666667 191.1000n 0.666667 201.0000n 0.666667
+ 201.1000n 0.725000 211.0000n 0.725000 211.1000n 0.725000 221.0000n 0.725000 221.1000n 0.725000
+ )
