Sine bench at 63/128 of the sample rate
.param bin=63
.include sine.inc
.end
