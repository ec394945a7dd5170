* func input
* Written by stimuli.py; edit that script, not this file.
vsig vin_source 0 pwl(
+ 0.0000n 0.550000 1.0000n 0.550000 1.1000n 0.550000 7.0000n 0.550000 7.1000n 0.375000 11.0000n 0.375000
+ 11.1000n 0.550000 17.0000n 0.550000 17.1000n 0.375000 21.0000n 0.375000 21.1000n 0.375000 27.0000n 0.375000
+ 27.1000n 0.550000 31.0000n 0.550000 31.1000n 0.725000 37.0000n 0.725000 37.1000n 0.550000 41.0000n 0.550000
+ 41.1000n 0.410000 47.0000n 0.410000 47.1000n 0.585000 51.0000n 0.585000 51.1000n 0.690000 57.0000n 0.690000
+ 57.1000n 0.515000 61.0000n 0.515000 61.1000n 0.445000 67.0000n 0.445000 67.1000n 0.620000 71.0000n 0.620000
+ 71.1000n 0.655000 77.0000n 0.655000 77.1000n 0.480000 81.0000n 0.480000 81.1000n 0.480000 87.0000n 0.480000
+ 87.1000n 0.655000 91.0000n 0.655000 91.1000n 0.620000 97.0000n 0.620000 97.1000n 0.445000 101.0000n 0.445000
+ 101.1000n 0.515000 107.0000n 0.515000 107.1000n 0.690000 111.0000n 0.690000 111.1000n 0.585000 117.0000n 0.585000
+ 117.1000n 0.410000 121.0000n 0.410000 121.1000n 0.567500 127.0000n 0.567500 127.1000n 0.392500 131.0000n 0.392500
+ 131.1000n 0.725000 137.0000n 0.725000 137.1000n 0.550000 141.0000n 0.550000 141.1000n 0.375000 147.0000n 0.375000
+ 147.1000n 0.550000 151.0000n 0.550000 151.1000n 0.637500 157.0000n 0.637500 157.1000n 0.462500 161.0000n 0.462500
+ 161.1000n 0.462500 167.0000n 0.462500 167.1000n 0.637500 171.0000n 0.637500 171.1000n 0.532500 177.0000n 0.532500
+ 177.1000n 0.707500 181.0000n 0.707500 181.1000n 0.550000 187.0000n 0.550000 187.1000n 0.375000
+ )
