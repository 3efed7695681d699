* r+c corner, typical
.param
+ rl1=10
+ rm1=0.1 ; ohm per square
+ rcvia=4
.include "../model.spice"
.include "../parameters/typical.spice"
