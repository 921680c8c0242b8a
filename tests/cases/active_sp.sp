Active two-port with set S-parameters
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50

* target S-parameters, frequency independent
.param s11=0.5 s12=0.2 s21=2 s22=0.5

* normalised Y = (I + S)^-1 (I - S)
.param det={(1+s11)*(1+s22) - s12*s21}
.param y11={((1-s11)*(1+s22) + s12*s21)/det}
.param y12={-2*s12/det}
.param y21={-2*s21/det}
.param y22={((1+s11)*(1-s22) + s12*s21)/det}

r11 p1 0 {50/y11}
g12 p1 0 p2 0 {y12/50}
g21 p2 0 p1 0 {y21/50}
r22 p2 0 {50/y22}

.control
sp lin 300 100meg 30g
write sparams.raw
.endc
.end
