* buffer: npn13G2 emitter-follower output buffer of sintap, one follower a side.
* Architecture "buffer". The bases are DC-coupled to the tank: the tank's DC level is VCC and the
* collectors sit at VCC, so at the largest calibrated swing (0.65 V differential, 0.325 V a side)
* the base-collector junction is forward biased by at most 0.33 V, under the 0.4 V bound; no
* coupling capacitor divides the signal. The emitters sit at VCC - Vbe (0.55..0.75 V), leaving
* the sinks headroom at every corner. A capacitive load makes a follower's input resistance
* negative (Qian, Wang, Lee and Kim, "Analysis and Optimization of Differential LC VCO with
* Filtering Technique", sec. 3, eq. 4): ~ -45 kohm here, negligible against the tank's ~300 ohm
* (design review); the buffer bench looks for parasitic oscillation.
.subckt buffer CP CN OUTP OUTN VCC VSS
* -- followers: npn13G2 Nx = 2 at 0.7 mA each (ikf = 4.5 mA; gm/Ic ~ 30 /V from the npn table):
*    output resistance ~ 1/gm = 37 ohm against the 100 fF + ~15 fF load's 570 ohm at 2.44 GHz.
*    Slew I/C = 0.7 mA / 115 fF = 6 V/ns against the 3.8 V/ns that a 0.25 V sine at 2.44 GHz needs.
XQP VCC CP OUTP VSS npn13G2 Nx=2
XQN VCC CN OUTN VSS npn13G2 Nx=2
* -- sinks: mirror 1:7 of a 0.1 mA reference. Reference rppd (w 1 um, 34 um = 34 sq + heads,
*    ~9 kohm) from VCC into a diode sg13_lv_nmos w 4 um l 0.5 um: gm/Id ~ 12 /V at 25 uA/um... 
*    (lv nmos table, l = 0.5 um, Vgs ~ 0.42 V: 7.3 uA/um; 4 um x 7.3 = 29 uA at that gm/Id, so
*    at 0.1 mA it runs at Vgs ~ 0.55 V, gm/Id ~ 8, Vdsat ~ 0.2 V: below the emitters' 0.55 V).
*    Sinks are 7 x the diode (w 28 um, l 0.5 um, 7 fingers), one per side, separate instances.
XRREF VCC NB VSS rppd w=1u l=34u
XMREF NB NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMSP OUTP NB VSS VSS sg13_lv_nmos w=28u l=0.5u ng=7
XMSN OUTN NB VSS VSS sg13_lv_nmos w=28u l=0.5u ng=7
* -- bias-line decoupling: 200 fF cap_cmim (11.5 um square) keeps the sinks' gates quiet at 2f0.
XCNB NB VSS cap_cmim w=11.5u l=11.5u
* -- estimated wire loads: 20 fF on each output run to the next stage, 5 fF on the bias line.
XWOP OUTP VSS cparasitic c=20f
XWON OUTN VSS cparasitic c=20f
XWNB NB VSS cparasitic c=5f
.ends buffer
