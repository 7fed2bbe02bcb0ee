rotation switch overdrive and gm cell headroom at the history common mode, MODE high

* stage 2's X nodes swing 1.45 times MODE low's output: the half-current Gm keeps 0.62 of the gm, so the
* model's MODE-high gain at tt is 1.8 dB above MODE low's, and X swings 1.17 times Y at 3 MHz. the bench
* takes 1.52 times (76 mV), and adds 15 mV a side for a sample's offset, half of the 30 mV differential budget
.param mode=1
.param swing2=0.091

.include benches/headroom.inc
