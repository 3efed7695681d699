.param capunits = '1.0*1e-6'
.param
+ cl1f = 5.0e-05  cl1fsw = 8.8e-11
+ cm2m1 = 1.6e-04  cm2m1sw = 1.1e-10
+ cp1f = 3.0e-04
