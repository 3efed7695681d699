* r+c corner with a garbled sheet resistance
.param
+ rl1=12
+ rm1=0.1.25
+ rcvia=4.4
.include "../parameters/high.spice"
