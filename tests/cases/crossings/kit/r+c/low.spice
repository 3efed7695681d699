* r+c corner, low
.param
+ rl1=9
+ rm1=0.07
+ rcvia=3
.include "../model.spice"
.include "../parameters/low.spice"
