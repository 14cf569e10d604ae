* tank -- tuning capacitance of the sintap LC tank (all that sits between CP and CN but the inductor)
*
* Differential C is kept floating between CP and CN (R3): the varactor pair has its wells on
* VTUNE, each bank unit is a switch in series between two caps, and the centring cap sits across
* CP-CN. Nothing here goes to VSS at RF except bottom-plate and junction parasitics, so the common
* mode sees only the core's and the loads' capacitance and the inductor's lh*(1-k). Tank bench:
* zcm at 2f0 is 8-11 ohm per side at every bank (limit 20 ohm, R3).
*
* Varactor: sg13_hv_svaricap cells, G1 -> GP, G2 -> GN, well W = VTUNE (1 kohm source at the
* pin), bn = VSS. The tank's DC level is VCC, so the gates are AC-coupled through cap_cmim and
* DC-biased to VSS through rhigh: V_GW = -VTUNE = -0.2 .. -1.2 V, which lies on the C-V slope
* (one Nx=10 cell's differential C falls from 152 to 95 fF there: kit model, tt, small signal).
* VSS bias: no supply pushing and no divider noise. The rhigh noise is the R12 FM term.
* Raising VTUNE lowers C and raises the frequency.
* Bank: 2-bit binary, B0 = LSB (one unit), B1 = MSB (two units, separate instances, so the 2:1
* ratio holds). A unit is CP - Cb - lv NMOS switch - Cb - CN. rhigh holds the switch nodes at
* VSS, switch on or off; the gate is VDDL logic, so Vgs = VDDL when on. BANK = 00 is the least C.
* Centring cap: two cap_cmim in antiparallel CP<->CN, so each side sees one bottom plate.
* VCC is not used inside: the tank's DC level comes from the inductor's centre tap. It stays a
* port for a later gate-bias divider.
*
* Size parameters, kept on the .subckt line for re-centring once the tank is extracted:
*   ccw  coupling cap side (62u: 5.78 pF each, 11.6 pF per side = 5.4x the gate's 2.13 pF)
*   cbw  bank cap side (17u: 0.435 pF each; step 0.19 pF differential = 0.65x the varactor's tuned
*        0.30 pF, so neighbouring bands overlap by 37 % at tt and 30 % at ss_cold, tune bench)
*   cfw  centring cap side (17.0u: 2 x 0.436 pF; centres 2.20..2.70 GHz at tt, tune bench, on
*        2.36..2.52 GHz; raise it to move the bands down)
*   nxv  fingers per varactor cell (10, the kit's maximum)
*   wsw, ngsw  bank switch width and fingers (96u, 24 x 4u at 0.13u: bank Q 45 at tt, 35 at
*        ss_cold, where VDDL = 1.08 V; limit 30)
* Figures above are schematic, from the tank and tune benches (signoff sim tank / tune; the datasheet
* names the latest runs).
.subckt tank CP CN VTUNE B0 B1 VCC VSS
+ ccw=62u cbw=17u cfw=17.0u nxv=10 wsw=96u ngsw=24
*
* ---- varactor branch ---------------------------------------------------------------------
* coupling caps, 2 per side (>= 5x the gate's C, so the well swing stays on the varactor). The
* bottom plate (MINUS) is on CP/CN, where its parasitic is only fixed C; the top plate is on the gate
XCCP1 GP CP cap_cmim w={ccw} l={ccw}
XCCP2 GP CP cap_cmim w={ccw} l={ccw}
XCCN1 GN CN cap_cmim w={ccw} l={ccw}
XCCN2 GN CN cap_cmim w={ccw} l={ccw}
* gate DC bias to VSS: rhigh 0.5u x 150u = 486 kohm (>= 400 kohm, R12: its noise FM-modulates
* the carrier). The time constant with the coupling caps is 5.6 us, so a bench must start from
* its operating point, not step VTUNE inside one transient
XRGP GP VSS VSS rhigh w=0.5u l=150u
XRGN GN VSS VSS rhigh w=0.5u l=150u
* seven cells at the largest pitch (w 9.74u, l 0.8u: the most C per cell, Q 110-160 at 2.44 GHz).
* Differential C after the coupling caps is 0.90 -> 0.60 pF over VTUNE 0.2 -> 1.2 V (tt, small signal)
XV1 GP VTUNE GN VSS sg13_hv_svaricap w=9.74u l=0.8u Nx={nxv}
XV2 GP VTUNE GN VSS sg13_hv_svaricap w=9.74u l=0.8u Nx={nxv}
XV3 GP VTUNE GN VSS sg13_hv_svaricap w=9.74u l=0.8u Nx={nxv}
XV4 GP VTUNE GN VSS sg13_hv_svaricap w=9.74u l=0.8u Nx={nxv}
XV5 GP VTUNE GN VSS sg13_hv_svaricap w=9.74u l=0.8u Nx={nxv}
XV6 GP VTUNE GN VSS sg13_hv_svaricap w=9.74u l=0.8u Nx={nxv}
XV7 GP VTUNE GN VSS sg13_hv_svaricap w=9.74u l=0.8u Nx={nxv}
*
* ---- bank ------------------------------------------------------------------------------------
* each switch gate: 10 kohm rppd (0.5u x 19u) from the pin and 0.5 pF cmim (18u) to VSS, so the gate
* is an RF ground whatever drives the pin (the logic is static)
XRG0 B0 G0 VSS rppd w=0.5u l=19u
XCG0 G0 VSS cap_cmim w=18u l=18u
XRG1 B1 G1 VSS rppd w=0.5u l=19u
XCG1 G1 VSS cap_cmim w=18u l=18u
* switch: lv NMOS at L = 0.13u, with ng even and ad/as/pd/ps from the kit's own formulas for even ng
* (finger w = wsw/ngsw, z1 0.34u, z2 0.38u)
* switch nodes: rhigh 0.5u x 34u = 110 kohm to VSS (0 V DC both on and off, junctions never forward
* at DC; a high value, so the off unit's Q stays high: ~130 at tt, BANK 00, tank bench)
* bit 0 (LSB): one unit
XCB0P CP D0 cap_cmim w={cbw} l={cbw}
XCB0N CN S0 cap_cmim w={cbw} l={cbw}
XM0 D0 G0 S0 VSS sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
+ ad={wsw/ngsw*0.38u/2*ngsw} pd={(wsw/ngsw+0.38u)*ngsw}
+ as={wsw/ngsw*(2*0.34u+(ngsw-2)/2*0.38u)} ps={2*(wsw/ngsw*(2+(ngsw-2)/2)+2*0.34u+(ngsw-2)/2*0.38u)}
XRD0 D0 VSS VSS rhigh w=0.5u l=34u
XRS0 S0 VSS VSS rhigh w=0.5u l=34u
* bit 1 (MSB): two units, each equal to bit 0's
XCB1AP CP D1A cap_cmim w={cbw} l={cbw}
XCB1AN CN S1A cap_cmim w={cbw} l={cbw}
XM1A D1A G1 S1A VSS sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
+ ad={wsw/ngsw*0.38u/2*ngsw} pd={(wsw/ngsw+0.38u)*ngsw}
+ as={wsw/ngsw*(2*0.34u+(ngsw-2)/2*0.38u)} ps={2*(wsw/ngsw*(2+(ngsw-2)/2)+2*0.34u+(ngsw-2)/2*0.38u)}
XRD1A D1A VSS VSS rhigh w=0.5u l=34u
XRS1A S1A VSS VSS rhigh w=0.5u l=34u
XCB1BP CP D1B cap_cmim w={cbw} l={cbw}
XCB1BN CN S1B cap_cmim w={cbw} l={cbw}
XM1B D1B G1 S1B VSS sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
+ ad={wsw/ngsw*0.38u/2*ngsw} pd={(wsw/ngsw+0.38u)*ngsw}
+ as={wsw/ngsw*(2*0.34u+(ngsw-2)/2*0.38u)} ps={2*(wsw/ngsw*(2+(ngsw-2)/2)+2*0.34u+(ngsw-2)/2*0.38u)}
XRD1B D1B VSS VSS rhigh w=0.5u l=34u
XRS1B S1B VSS VSS rhigh w=0.5u l=34u
*
* ---- centring cap: puts the band centre near 2.44 GHz with the 2 nH inductor ---------------
XCF1 CP CN cap_cmim w={cfw} l={cfw}
XCF2 CN CP cap_cmim w={cfw} l={cfw}
*
* ---- estimated wire loads (the tank's own routing, until extraction): CP/CN bus 20 fF per side,
* gate nodes 10 fF, switch nodes 5 fF
XWCP CP VSS cparasitic c=20f
XWCN CN VSS cparasitic c=20f
XWGP GP VSS cparasitic c=10f
XWGN GN VSS cparasitic c=10f
XWD0 D0 VSS cparasitic c=5f
XWS0 S0 VSS cparasitic c=5f
XWD1A D1A VSS cparasitic c=5f
XWS1A S1A VSS cparasitic c=5f
XWD1B D1B VSS cparasitic c=5f
XWS1B S1B VSS cparasitic c=5f
.ends tank
