.param capunits = '1.0*1e-6'
.param
+ cl1f = 4.0e-05  cl1fsw = 8.0e-11
+ cm2m1 = 1.0e-04  cm2m1sw = 1.0e-10
+ cp1f = 1.0e-04
