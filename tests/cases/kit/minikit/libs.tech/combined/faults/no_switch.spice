* Draw under neither switch
.param sw_good = 1
.param sw_bad = {1.0} + sw_good*AGAUSS(0,0.1,1)
