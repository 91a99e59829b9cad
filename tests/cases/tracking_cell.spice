* two-device stand-in for the bootstrapped switch, continued lines included
.subckt sar_bootstrap VIN VOUT CLK VCM VDD VSS
XM1 VOUT gate VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 gate CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1 gate VSS cparasitic C=1f
.ends
