# Crossings of the specification's ranges

`make crossings` (tools/crossings.sh, configuration benches/crossings.toml,
outside CI) runs each block's shortest bench at ss, 0 C, 1.32 V and at ff,
100 C, 1.08 V (sense, trim, step, wake), the step with mos ss against cap bcs
and mos ff against cap wcs (design review R7), and one evaluation (mac1) at
thresholds 2, 8 and 14 with counts one below and one above at every process
corner, at both supply ends and both temperature ends (120 runs of mac1, each
with the logic in d_cosim).

## Recorded

Not run yet on the present design: about 140 simulations, most of them mac1
runs of several minutes each; it stands in signoff/pending (crossings).
