.model eucos_fit eucos gm=0.028 aip3=0.3 rlo=50 lo_gain=0.5 vsw=0.12 r0=700 c0=4e-13 vcm=2.1 rcm=10 fu_normal=45000 fu_acquire=7.4e6 int_gain=3200
