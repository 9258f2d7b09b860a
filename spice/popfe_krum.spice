* The servo is a leaf of its own so that a bench can break its output leg and read its current.
.subckt popfe_krum in out vref vbk vbs pd avdd avss vsub
xpair in out vref vbk avdd avss vsub popfe_kpair
xservo in out vref vbs pd avdd avss vsub popfe_servo
.ends
