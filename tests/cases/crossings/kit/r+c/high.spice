* r+c corner, high
.param
+ rl1=12
+ rm1=0.125
+ rcvia=4.4
.include "../model.spice"
.include "../parameters/high.spice"
