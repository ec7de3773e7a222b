* ======================================================================
* bias.sp  bias lines and VREF-derived references
* ======================================================================

* Matched NMOS share one finger size, because the kit's NMOS current per
* square rises several times from 1 um to 10 um width near threshold.

.subckt bias ibias vref vbp vbpc vbnc vcmfb_ref vcm vcmi vr16 vdd vss

* ---------------------------------------------------------------- IBIAS input
* Self-cascoded 2.5 uA units. The lower devices of input and outputs see
* the same Vds, so each output copies IBIAS at any drain voltage.
xn0     nb0   ibias vss   vss sg13_lv_nmos w=2u  l=4u   m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn0c    ibias ibias nb0   vss sg13_lv_nmos w=2u  l=1u   m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- vbp
* 2u/1u reference at 5 uA, its Vds held by a cascode as in the amplifiers
xp1     p1    vbp   vdd   vdd sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc1    vbp   vbpc  p1    vdd sg13_lv_pmos w=2.5u l=0.5u m=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xn1c    vbp   ibias n1    vss sg13_lv_nmos w=2u   l=1u   m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1     n1    ibias vss   vss sg13_lv_nmos w=2u   l=4u   m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- vbpc
* Diode at the cascode density of 2.5 uA a finger under 140 kOhm. The drop
* sets the voltage across every PMOS source unit.
xrp     vdd   rp    vss rppd w=0.5u l=269u
xpb     vbpc  vbpc  rp    vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xn2c    vbpc  ibias n2    vss sg13_lv_nmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2     n2    ibias vss   vss sg13_lv_nmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- vbnc
* Diode at the NMOS cascode density of 2.5 uA a finger over 53 kOhm. The
* folding nodes sit at the drop.
xp3     p3    vbp   vdd   vdd sg13_lv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc3    vbnc  vbpc  p3    vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xnb     vbnc  vbnc  rn    vss sg13_lv_nmos w=5u   l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xrn     rn    vss   vss rppd w=0.5u l=101.5u

* ---------------------------------------------------------------- vcmfb_ref
* Folding branch replica at 5 uA, two sink fingers under two cascode
* fingers, so the sink works at the Vds of the amplifier folding nodes.
xp4     p4    vbp   vdd   vdd sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc4    vcmfb_ref vbpc p4 vdd sg13_lv_pmos w=2.5u l=0.5u m=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xnrc    vcmfb_ref vbnc nrep vss sg13_lv_nmos w=5u l=0.5u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnrs    nrep  vcmfb_ref vss vss sg13_lv_nmos w=4u l=1u   m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xwp1    p1    vss cparasitic c=1f
xwrep   nrep  vss cparasitic c=1f

* ---------------------------------------------------------------- VREF divider
* 480 kOhm in 32:13:3, 2 uA from VREF
xr1     vref  vcm   vss rppd w=0.5u l=615.2u
xr2     vcm   vr16  vss rppd w=0.5u l=249.9u
xr3     vr16  vss   vss rppd w=0.5u l=57.5u

* vcm decoupling, 2 pF
xcvcm   vcm   vss   cap_cmim w=36u l=36u

* vr16 decoupling, 2 pF, so that the feedthrough of the switches that
* open at the start of 1B does not lift vr16 while the summing nodes are
* isolated (design note 25)
xcvr16  vr16  vss   cap_cmim w=36u l=36u

* ---------------------------------------------------------------- vcmi buffer
* A source follower sources the summing-node charge freely and sinks its
* 5 uA bias. A slow loop around a half-size replica sets the follower
* gate, so the switched summing-node load is inside no feedback loop.
xpe     pe    vbp   vdd   vdd sg13_lv_pmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpea    ea    vcm   pe    vdd sg13_lv_pmos w=2u  l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpeb    vg    vrep  pe    vdd sg13_lv_pmos w=2u  l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* self-cascoded mirror, so the 0.3 V between ea and vg adds no offset
xnea    ea    ea    nea   vss sg13_lv_nmos w=2u  l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xneas   nea   ea    vss   vss sg13_lv_nmos w=2u  l=4u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xneb    vg    ea    neb   vss sg13_lv_nmos w=2u  l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnebs   neb   ea    vss   vss sg13_lv_nmos w=2u  l=4u   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 2 pF holds the follower gate through the summing-node transient
xcc     vg    vss   cap_cmim w=36u l=36u

* follower and replica at 1.25 uA a finger
xnf     vdd   vg    vcmi  vss sg13_lv_nmos w=5u  l=0.5u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnr     vdd   vg    vrep  vss sg13_lv_nmos w=5u  l=0.5u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* follower sink 5 uA, replica sink 2.5 uA
xnfc    vcmi  ibias nf    vss sg13_lv_nmos w=2u  l=1u   m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnfs    nf    ibias vss   vss sg13_lv_nmos w=2u  l=4u   m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrpc   vrep  ibias nr    vss sg13_lv_nmos w=2u  l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrps   nr    ibias vss   vss sg13_lv_nmos w=2u  l=4u   as=0.68p ad=0.68p ps=4.68u pd=4.68u

xwea    ea    vss cparasitic c=1f
xwvg    vg    vss cparasitic c=2f
xwrp    vrep  vss cparasitic c=1f

.ends bias
