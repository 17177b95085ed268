Tian probe on a two-pole loop with finite input and output impedance
* forward path from x to y: gain -1000, poles at 1 kHz and 1 MHz, 1 kohm out, 10 kohm load at x
Rin x 0 10k
E1 n1 0 x 0 -1000
R1 n1 n2 1k
C1 n2 0 159.1549n
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 159.1549p
E3 n5 0 n4 0 1
Ro n5 y 1k
Vz x y dc 0 ac 1
Iz 0 x dc 0 ac 0
.control
set num_threads=1
ac dec 50 10 100meg
let tv = -v(y)/v(x)
alter vz acmag=0
alter iz acmag=1
ac dec 50 10 100meg
let ti = i(vz)/(1 - i(vz))
let tv = ac1.tv
wrdata loop.dat tv ti
.endc
.end
