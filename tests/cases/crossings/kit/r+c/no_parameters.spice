* r+c corner without its layer parameters
.param
+ rl1=12
+ rm1=0.125
+ rcvia=4.4
.include "../model.spice"
