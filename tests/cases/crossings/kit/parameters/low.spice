.param capunits = '1.0*1e-6'
.param
+ cl1f = 3.0e-05  cl1fsw = 7.6e-11
+ cm2m1 = 0.7e-04  cm2m1sw = 0.95e-10
+ cp1f = 0.2e-04
