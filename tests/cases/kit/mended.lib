* test input written for sintap's kit overlay tests, in the shape of a varactor model file
.subckt varactor_case G1 W G2 bn w=9.74u l=0.8u Nx=10
dsubw W1 W dsubw off area = '(Nx*l+1.11u)*(w+0.97u)'
.model dsubw d is = 2.45E-17 n = 4 cjo = 1.444E-15 vj = 0.3357 m = 0.1052 fc = 0.95
.ends varactor_case
