* model file, not read
.param rl1=1000
