* ------------------------------------------------------------------------------
* iref_sink.sp: cascoded 10 uA sink on the channel's iref pin
* ------------------------------------------------------------------------------
vsinksup  sinksup 0 3.3
isink     sinksup sink_c 10u
xsink_cd  sink_c  sink_c sink_g 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_d   sink_g  sink_g 0      0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_c   iref    sink_c sink_m 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_o   sink_m  sink_g 0      0 sg13_hv_nmos w=10u l=2u ng=1 m=1
