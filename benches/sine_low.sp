Sine bench at 9/128 of the sample rate
.param bin=9
.include sine.inc
.end
