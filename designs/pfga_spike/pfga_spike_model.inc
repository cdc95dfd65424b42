* pfga_spike model cards, one a corner, written by fesgate model from the extracted layout
.model pfga_spike_tt_27 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=2.92721e-14 cio1=-8.73855e-15 cio2=3.05517e-14 cg=8.60684e-13 cout=7.91098e-14 cout1=1.05854e-14 cout2=2.0781e-14 vm=0.548328 window=0.00045946 a0=1.37999e-06 a1=888.997 a2=14966.2 a3=1.39569e+09 a4=9.00292e+10 a5=5.30994e+15 go=1.37907e-07 d0=0.0490542 i2=1.70986e-13 s2=0.0328815 vb0=0.05 vin0=0.548338 i3=1.71539e-13 s3=0.0328755 l3=0.257516 ip=8.66125e-17 sp=0.0338029 ipw=4.44442e-16 spw=0.028141 ij=8.4459e-17)
.model pfga_spike_tt_m20 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=2.76144e-14 cio1=-8.65736e-15 cio2=2.49137e-14 cg=7.51095e-13 cout=7.88373e-14 cout1=9.12461e-15 cout2=1.87829e-14 vm=0.530914 window=0.000614704 a0=-2.50071e-06 a1=867.343 a2=3817.77 a3=7.86981e+08 a4=-5.48004e+10 a5=1.91269e+15 go=1.02686e-07 d0=0.0488754 i2=7.7025e-15 s2=0.0276723 vb0=0.05 vin0=0.530991 i3=7.70725e-15 s3=0.027672 l3=0.2991 ip=2.3489e-19 sp=0.0284406 ipw=9.94992e-20 spw=0.0235424 ij=-7.58941e-18)
.model pfga_spike_tt_85 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=3.164e-14 cio1=-1.17783e-14 cio2=3.90456e-14 cg=9.39181e-13 cout=7.94584e-14 cout1=1.14223e-14 cout2=2.07666e-14 vm=0.571443 window=0.000565927 a0=-1.37831e-06 a1=847.022 a2=44236.1 a3=8.36347e+08 a4=1.35408e+11 a5=1.89888e+15 go=1.77287e-07 d0=0.0394839 i2=1.99822e-12 s2=0.039447 vb0=0.05 vin0=0.5714 i3=2.57939e-12 s3=0.0394722 l3=0.219973 ip=1.95173e-14 sp=0.0405361 ipw=7.8842e-13 spw=0.0332006 ij=4.902e-14)
.model pfga_spike_ff_m20 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=2.32122e-14 cio1=-5.88883e-15 cio2=2.59206e-14 cg=8.77083e-13 cout=7.77416e-14 cout1=9.67455e-15 cout2=2.13866e-14 vm=0.550787 window=0.000440167 a0=-8.36944e-07 a1=879.501 a2=11584.9 a3=1.50521e+09 a4=6.91332e+10 a5=6.39312e+15 go=1.54939e-07 d0=0.049204 i2=2.17017e-14 s2=0.0276869 vb0=0.05 vin0=0.550787 i3=2.17104e-14 s3=0.0276832 l3=0.297264 ip=9.33056e-18 sp=0.0284905 ipw=9.95006e-20 spw=0.0235424 ij=-1.10588e-17)
.model pfga_spike_ff_85 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=2.69859e-14 cio1=-8.07146e-15 cio2=3.75229e-14 cg=9.97072e-13 cout=7.85959e-14 cout1=1.24597e-14 cout2=2.40302e-14 vm=0.589777 window=0.000882168 a0=-8.66274e-07 a1=770.873 a2=75674.7 a3=2.6309e+08 a4=8.74152e+10 a5=1.69085e+14 go=2.43365e-07 d0=0.0469109 i2=5.12805e-12 s2=0.0396149 vb0=0.05 vin0=0.589616 i3=5.52956e-12 s3=0.0396049 l3=0.218927 ip=2.56034e-13 sp=0.0411602 ipw=7.8842e-13 spw=0.03319 ij=4.85899e-14)
.model pfga_spike_ss_m20 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=3.20716e-14 cio1=-1.13138e-14 cio2=2.42325e-14 cg=6.38698e-13 cout=7.98855e-14 cout1=8.75691e-15 cout2=1.66701e-14 vm=0.508325 window=0.000858401 a0=5.05047e-08 a1=800.33 a2=-3049.65 a3=4.21662e+08 a4=-1.63959e+11 a5=6.75103e+14 go=5.91704e-08 d0=0.0485063 i2=2.66731e-15 s2=0.0276713 vb0=0.05 vin0=0.508504 i3=2.6679e-15 s3=0.0276566 l3=0.301894 ip=5.52142e-21 sp=0.0283858 ipw=9.95014e-20 spw=0.0235424 ij=-1.14925e-17)
.model pfga_spike_ss_85 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=3.66416e-14 cio1=-1.64207e-14 cio2=4.28488e-14 cg=8.63734e-13 cout=8.02866e-14 cout1=1.04904e-14 cout2=1.916e-14 vm=0.551146 window=0.000596482 a0=-3.51963e-06 a1=896.132 a2=24931.6 a3=8.25315e+08 a4=-1.81381e+10 a5=2.09654e+15 go=1.30454e-07 d0=0.0277178 i2=6.81007e-13 s2=0.039324 vb0=0.05 vin0=0.551224 i3=1.17535e-12 s3=0.0393739 l3=0.2211 ip=1.47839e-15 sp=0.040351 ipw=7.8842e-13 spw=0.0332193 ij=4.92073e-14)
.model pfga_spike_fs_m20 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=3.42162e-14 cio1=-1.22763e-14 cio2=2.46637e-14 cg=9.02167e-13 cout=7.8296e-14 cout1=8.10195e-15 cout2=1.67044e-14 vm=0.599683 window=0.000855039 a0=-2.36233e-06 a1=864.028 a2=15999.4 a3=4.46015e+08 a4=1.77237e+11 a5=6.14821e+14 go=1.60027e-07 d0=0.0514727 i2=2.38134e-15 s2=0.0276602 vb0=0.05 vin0=0.599486 i3=2.2572e-15 s3=0.0276538 l3=0.296425 ip=1.25962e-16 sp=0.028635 ipw=9.95001e-20 spw=0.0235424 ij=-2.27682e-18)
.model pfga_spike_fs_85 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=3.94173e-14 cio1=-1.75037e-14 cio2=5.02401e-14 cg=1.00737e-12 cout=7.92697e-14 cout1=1.24715e-14 cout2=3.07175e-14 vm=0.637903 window=0.001698 a0=0.000112906 a1=749.831 a2=95142.4 a3=5.26945e+07 a4=8.99266e+10 a5=4.02049e+13 go=2.90673e-07 d0=0.0591755 i2=1.34626e-12 s2=0.0393925 vb0=0.05 vin0=0.637434 i3=1.08504e-12 s3=0.0393463 l3=0.216581 ip=9.61786e-13 sp=0.0421626 ipw=7.8842e-13 spw=0.0332298 ij=4.89853e-14)
.model pfga_spike_sf_m20 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=2.12719e-14 cio1=-4.84063e-15 cio2=2.59312e-14 cg=6.25849e-13 cout=7.93096e-14 cout1=1.05715e-14 cout2=2.22644e-14 vm=0.459289 window=0.00127462 a0=-0.000252967 a1=804.017 a2=-40562.1 a3=3.38308e+08 a4=-2.57879e+11 a5=2.8404e+14 go=5.70705e-08 d0=0.0477234 i2=2.61971e-14 s2=0.0276924 vb0=0.05 vin0=0.459676 i3=2.62124e-14 s3=0.0276895 l3=0.305878 ip=4.74632e-22 sp=0.0283054 ipw=9.94998e-20 spw=0.0235424 ij=-1.30104e-18)
.model pfga_spike_sf_85 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=2.43815e-14 cio1=-5.51193e-15 cio2=3.09255e-14 cg=8.51288e-13 cout=7.99941e-14 cout1=1.23967e-14 cout2=1.96368e-14 vm=0.502956 window=0.000827399 a0=2.0846e-06 a1=907.594 a2=17553.2 a3=4.96317e+08 a4=-2.12628e+11 a5=8.34943e+14 go=1.30057e-07 d0=0.0440062 i2=5.45829e-12 s2=0.0396611 vb0=0.05 vin0=0.50315 i3=6.09875e-12 s3=0.0396636 l3=0.224052 ip=2.24672e-16 sp=0.0401978 ipw=7.8842e-13 spw=0.0331911 ij=4.85505e-14)
.model pfga_spike_ss_m20_cap_high pfga_spike (cin=4.88837e-12 cf=4.99603e-13 cio=3.20716e-14 cio1=-1.13138e-14 cio2=2.42325e-14 cg=6.38698e-13 cout=7.98855e-14 cout1=8.75691e-15 cout2=1.66701e-14 vm=0.508325 window=0.000858401 a0=5.05047e-08 a1=800.33 a2=-3049.65 a3=4.21662e+08 a4=-1.63959e+11 a5=6.75103e+14 go=5.91704e-08 d0=0.0485063 i2=2.66731e-15 s2=0.0276713 vb0=0.05 vin0=0.508504 i3=2.6679e-15 s3=0.0276566 l3=0.301894 ip=5.52142e-21 sp=0.0283858 ipw=9.95014e-20 spw=0.0235424 ij=-1.14925e-17)
.model pfga_spike_fs_m20_cap_high pfga_spike (cin=4.88837e-12 cf=4.99603e-13 cio=3.42162e-14 cio1=-1.22763e-14 cio2=2.46637e-14 cg=9.02167e-13 cout=7.8296e-14 cout1=8.10195e-15 cout2=1.67044e-14 vm=0.599683 window=0.000855039 a0=-2.36233e-06 a1=864.028 a2=15999.4 a3=4.46015e+08 a4=1.77237e+11 a5=6.14821e+14 go=1.60027e-07 d0=0.0514727 i2=2.38134e-15 s2=0.0276602 vb0=0.05 vin0=0.599486 i3=2.2572e-15 s3=0.0276538 l3=0.296425 ip=1.25962e-16 sp=0.028635 ipw=9.95001e-20 spw=0.0235424 ij=-2.27682e-18)
.model pfga_spike_sf_m20_cap_high pfga_spike (cin=4.88837e-12 cf=4.99603e-13 cio=2.12719e-14 cio1=-4.84063e-15 cio2=2.59312e-14 cg=6.25849e-13 cout=7.93096e-14 cout1=1.05715e-14 cout2=2.22644e-14 vm=0.459289 window=0.00127462 a0=-0.000252967 a1=804.017 a2=-40562.1 a3=3.38308e+08 a4=-2.57879e+11 a5=2.8404e+14 go=5.70705e-08 d0=0.0477234 i2=2.61971e-14 s2=0.0276924 vb0=0.05 vin0=0.459676 i3=2.62124e-14 s3=0.0276895 l3=0.305878 ip=4.74632e-22 sp=0.0283054 ipw=9.94998e-20 spw=0.0235424 ij=-1.30104e-18)
.model pfga_spike_fs_85_cap_low pfga_spike (cin=3.80641e-12 cf=3.91407e-13 cio=3.94173e-14 cio1=-1.75037e-14 cio2=5.02401e-14 cg=1.00737e-12 cout=7.92697e-14 cout1=1.24715e-14 cout2=3.07175e-14 vm=0.637903 window=0.001698 a0=0.000112906 a1=749.831 a2=95142.4 a3=5.26945e+07 a4=8.99266e+10 a5=4.02049e+13 go=2.90673e-07 d0=0.0591755 i2=1.34626e-12 s2=0.0393925 vb0=0.05 vin0=0.637434 i3=1.08504e-12 s3=0.0393463 l3=0.216581 ip=9.61786e-13 sp=0.0421626 ipw=7.8842e-13 spw=0.0332298 ij=4.89853e-14)
.model pfga_spike_sf_85_cap_low pfga_spike (cin=3.80641e-12 cf=3.91407e-13 cio=2.43815e-14 cio1=-5.51193e-15 cio2=3.09255e-14 cg=8.51288e-13 cout=7.99941e-14 cout1=1.23967e-14 cout2=1.96368e-14 vm=0.502956 window=0.000827399 a0=2.0846e-06 a1=907.594 a2=17553.2 a3=4.96317e+08 a4=-2.12628e+11 a5=8.34943e+14 go=1.30057e-07 d0=0.0440062 i2=5.45829e-12 s2=0.0396611 vb0=0.05 vin0=0.50315 i3=6.09875e-12 s3=0.0396636 l3=0.224052 ip=2.24672e-16 sp=0.0401978 ipw=7.8842e-13 spw=0.0331911 ij=4.85505e-14)
.model pfga_spike_tt_85_leak3 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=3.18566e-14 cio1=-1.30229e-14 cio2=4.07754e-14 cg=9.39127e-13 cout=7.92855e-14 cout1=1.07734e-14 cout2=2.08239e-14 vm=0.571443 window=0.00049671 a0=1.54673e-06 a1=846.981 a2=43407.1 a3=1.08722e+09 a4=1.78145e+11 a5=3.43048e+15 go=1.76059e-07 d0=0.0238815 i2=1.34521e-12 s2=0.0393876 vb0=0.05 vin0=0.571461 i3=2.57942e-12 s3=0.0394722 l3=0.21999 ip=2.86829e-14 sp=0.0405838 ipw=2.36526e-12 spw=0.0332244 ij=4.9014e-14)
.model pfga_spike_ff_85_leak3 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=2.70503e-14 cio1=-8.70356e-15 cio2=3.85774e-14 cg=9.97052e-13 cout=7.84944e-14 cout1=1.20609e-14 cout2=2.40175e-14 vm=0.589777 window=0.000808149 a0=-1.41433e-06 a1=770.753 a2=75019.3 a3=3.24966e+08 a4=1.06097e+11 a5=2.81959e+14 go=2.40455e-07 d0=0.0386235 i2=4.15981e-12 s2=0.0395683 vb0=0.05 vin0=0.589653 i3=5.52961e-12 s3=0.0396049 l3=0.218963 ip=3.1311e-13 sp=0.0412394 ipw=2.36526e-12 spw=0.0332004 ij=4.85759e-14)
.model pfga_spike_ss_85_leak3 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=3.69641e-14 cio1=-1.78614e-14 cio2=4.4733e-14 cg=8.63667e-13 cout=8.01197e-14 cout1=9.85962e-15 cout2=1.91853e-14 vm=0.551146 window=0.000717947 a0=4.8982e-07 a1=895.883 a2=24025.7 a3=5.95578e+08 a4=-1.43793e+11 a5=1.19688e+15 go=1.30389e-07 d0=0.0112715 i2=4.48185e-13 s2=0.0392867 vb0=0.05 vin0=0.551285 i3=1.17536e-12 s3=0.0393739 l3=0.221208 ip=2.22358e-15 sp=0.0403643 ipw=2.36526e-12 spw=0.0332385 ij=4.92074e-14)
.model pfga_spike_fs_85_leak3 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=3.96572e-14 cio1=-1.93999e-14 cio2=5.38065e-14 cg=1.00734e-12 cout=7.90547e-14 cout1=1.13811e-14 cout2=2.90219e-14 vm=0.637903 window=0.00144512 a0=3.65644e-05 a1=748.343 a2=88215.1 a3=6.90511e+07 a4=7.59791e+10 a5=3.20955e+13 go=2.73363e-07 d0=0.0409879 i2=8.48203e-13 s2=0.0393372 vb0=0.05 vin0=0.637531 i3=1.08507e-12 s3=0.0393464 l3=0.216283 ip=1.47803e-12 sp=0.0425328 ipw=2.36526e-12 spw=0.033197 ij=4.89843e-14)
.model pfga_spike_sf_85_leak3 pfga_spike (cin=4.32805e-12 cf=4.43571e-13 cio=2.44557e-14 cio1=-6.00599e-15 cio2=3.15744e-14 cg=8.51254e-13 cout=7.98975e-14 cout1=1.20829e-14 cout2=2.00654e-14 vm=0.502956 window=0.000884886 a0=-8.45249e-06 a1=908.031 a2=11408 a3=4.69328e+08 a4=-2.53111e+11 a5=7.01583e+14 go=1.30172e-07 d0=0.0361179 i2=4.47345e-12 s2=0.0396103 vb0=0.05 vin0=0.503179 i3=6.09879e-12 s3=0.0396637 l3=0.224033 ip=2.73419e-16 sp=0.040197 ipw=2.36526e-12 spw=0.0332041 ij=4.85565e-14)
