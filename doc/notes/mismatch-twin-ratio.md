# Twin capacitor ratios

## The bench

twin_ratio places every capacitor of every double-sampled branch alone, with an AC source on its top plate and its bottom plate grounded, so that the bottom-plate parasitic carries no current. At 1 MHz each source's current is 2 pi f C. A pair's ratio error is Cb/Ca - 1, twin b against twin a on one side, in percent. The bench prints one figure per pair (`twin_BRANCH_SIDE_pct`) and the largest magnitude (`twin_worst_pct`).

The kit's cap_cmim has mismatch under signoff's samples. Its mismatch section draws a scale of 1 % over the square root of the plate area in um2, so a 13 um unit has 0.077 % and a unit pair 0.109 %, the plan's 0.11 %. With no seed the bench prints 0 for every pair.

## Results

You get these figures from `signoff sim work/CONFIG.toml twin_ratio --corner tt --samples 30` (seeds 1 to 30). The expected sigma is the square root of 2 times 1 % over the square root of the pair's plate area per capacitor. Means lie within 0.025 % of zero.

| Branch | Units | Expected sigma | Sigma, p side | Sigma, n side | Worst, p | Worst, n |
|---|---|---|---|---|---|---|
| in | 1.25 | 0.097 % | 0.071 % | 0.097 % | 0.163 % | -0.329 % |
| t1 | 2.23 | 0.073 % | 0.072 % | 0.086 % | -0.151 % | -0.194 % |
| e21 | 4.74 | 0.050 % | 0.055 % | 0.043 % | 0.115 % | 0.102 % |
| d12 | 3.79 | 0.056 % | 0.064 % | 0.062 % | -0.137 % | 0.126 % |
| d32 | 3.50 | 0.058 % | 0.068 % | 0.045 % | 0.135 % | -0.102 % |
| e23 | 8.61 | 0.037 % | 0.038 % | 0.049 % | 0.069 % | -0.117 % |
| e43 | 4.83 | 0.050 % | 0.053 % | 0.046 % | -0.119 % | 0.111 % |
| d34 | 4.13 | 0.054 % | 0.051 % | 0.047 % | 0.113 % | 0.126 % |
| d54 | 2.50 | 0.069 % | 0.078 % | 0.072 % | -0.184 % | -0.223 % |
| t5 | 3.09 | 0.062 % | 0.061 % | 0.060 % | -0.162 % | -0.119 % |
| e45 | 6.59 | 0.042 % | 0.042 % | 0.048 % | -0.107 % | -0.122 % |

twin_worst_pct has a mean of 0.141 %, a sigma of 0.049 % and a worst of 0.329 % (the input branch, n side). Every pair holds 0.11 % sigma. The input branch's n side comes closest at 0.097 %, which is its expected sigma, because at 1.25 units it is the smallest pair.
