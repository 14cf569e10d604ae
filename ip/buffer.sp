* buffer: npn13G2 emitter-follower output buffer of sintap, one follower a side.
* Architecture "buffer". The bases are DC-coupled to the tank: the tank's DC level is VCC and the
* collectors sit at VCC, so at the largest calibrated swing (0.65 V differential, 0.325 V a side)
* the base-collector junction is forward biased by at most 0.33 V, under the 0.4 V bound; no
* coupling capacitor divides the signal. The emitters sit at VCC - Vbe (0.51 / 0.67 / 0.82 V at
* ss_cold / tt / ff_hot, buffer_x bench), leaving the sinks headroom at every corner. A capacitive
* load makes a follower's input resistance negative (Qian, Wang, Lee and Kim, "Analysis and
* Optimization of Differential LC VCO with Filtering Technique", sec. 3, eq. 4): ~ -45 kohm here,
* negligible against the tank's ~300 ohm (design review); the buffer_x bench kicks the followers
* and looks for ringing.
.subckt buffer CP CN OUTP OUTN VCC VSS
* -- followers: npn13G2 Nx = 2 at ~0.77 mA each at tt (ikf = 4.5 mA; buffer_x bench: 1.64 mA from
*    VCC, the reference's 0.1 mA included). gm/Ic ~ 27 /V at 0.38 mA a finger (npn table), so the
*    output resistance ~ 1/gm ~ 48 ohm against the 100 fF + ~15 fF load's 570 ohm at 2.44 GHz.
*    Slew I/C at ss_cold = 0.58 mA / ~132 fF = 4.4 V/ns against the 3.8 V/ns that a 0.25 V sine at
*    2.44 GHz needs (load, ~10 fF of drawn wiring on each output and the sink's drain junction).
XQP VCC CP OUTP VSS npn13G2 Nx=2
XQN VCC CN OUTN VSS npn13G2 Nx=2
* -- sinks: mirror 1:7 of a 0.1 mA reference. Reference rppd (w 1 um, 34 um = 34 sq + heads,
*    ~9 kohm) from VCC into a diode sg13_lv_nmos w 4 um l 0.5 um: at 0.1 mA (27 uA/um) the lv nmos
*    table (l = 0.5 um) gives Vgs ~ 0.56 V and gm/Id ~ 6.8 /V, so Vdsat ~ 2 Id/gm = 0.3 V, under
*    the emitters' 0.51 V at ss_cold.
*    Sinks are 7 x the diode (w 28 um, l 0.5 um, 7 fingers), one per side, separate instances.
*    Junction areas as drawn (layout/buffer.py): drain and source each get one outer strip
*    (0.34 um) and three inner ones (0.38 um) of the sink, both strips (0.34 um) of the diode.
XRREF VCC NB VSS rppd w=1u l=34u
XMREF NB NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSP OUTP NB VSS VSS sg13_lv_nmos w=28u l=0.5u ng=7 ad=5.92p as=5.92p pd=34.96u ps=34.96u
XMSN OUTN NB VSS VSS sg13_lv_nmos w=28u l=0.5u ng=7 ad=5.92p as=5.92p pd=34.96u ps=34.96u
* -- bias-line decoupling: 200 fF cap_cmim (11.5 um square) keeps the sinks' gates quiet at 2f0.
XCNB NB VSS cap_cmim w=11.5u l=11.5u
.ends buffer
