rotation switch overdrive and gm cell headroom at the history common mode

* 50 mV of swing per side on both stages
.param mode=0
.param swing2=0.05

.include benches/headroom.inc
