* sf_85 twice
.model pfga_spike_tt_27 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=2.92721e-14 cio1=-8.73855e-15 cio2=3.05517e-14 cg=8.60684e-13 cout=7.91098e-14 cout1=1.05854e-14 cout2=2.0781e-14 vm=0.548328 window=0.00045946 a0=1.37999e-06 a1=888.997 a2=14966.2 a3=1.39569e+09 a4=9.00292e+10 a5=5.30994e+15 go=1.37907e-07 d0=0.0490542 i2=1.70986e-13 s2=0.0328815 vb0=0.05 vin0=0.548338 i3=1.71539e-13 s3=0.0328755 l3=0.257516 ip=8.66125e-17 sp=0.0338029 ipw=4.44442e-16 spw=0.028141 ij=8.4459e-17)
.model pfga_spike_sf_85 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=2.43815e-14 cio1=-5.51193e-15 cio2=3.09255e-14 cg=8.51288e-13 cout=7.99941e-14 cout1=1.23967e-14 cout2=1.96368e-14 vm=0.502956 window=0.000827399 a0=2.0846e-06 a1=907.594 a2=17553.2 a3=4.96317e+08 a4=-2.12628e+11 a5=8.34943e+14 go=1.30057e-07 d0=0.0440062 i2=5.45829e-12 s2=0.0396611 vb0=0.05 vin0=0.50315 i3=6.09875e-12 s3=0.0396636 l3=0.224052 ip=2.24672e-16 sp=0.0401978 ipw=7.8842e-13 spw=0.0331911 ij=4.85505e-14)
.model pfga_spike_sf_85 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=2.43815e-14 cio1=-5.51193e-15 cio2=3.09255e-14 cg=8.51288e-13 cout=7.99941e-14 cout1=1.23967e-14 cout2=1.96368e-14 vm=0.502956 window=0.000827399 a0=2.0846e-06 a1=907.594 a2=17553.2 a3=4.96317e+08 a4=-2.12628e+11 a5=8.34943e+14 go=1.30057e-07 d0=0.0440062 i2=5.45829e-12 s2=0.0396611 vb0=0.05 vin0=0.50315 i3=6.09875e-12 s3=0.0396636 l3=0.224052 ip=2.24672e-16 sp=0.0401978 ipw=7.8842e-13 spw=0.0331911 ij=4.85505e-14)
