* test input written for sintap's kit overlay tests, in the shape of a varactor model file
.subckt varactor_case G1 W G2 bn w=9.74u l=0.8u Nx=10
dsubw W1 W dsubw off area = '(Nx*l+1.11u)*(w+0.97u)'
.ends varactor_case
