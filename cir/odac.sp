* ======================================================================
* odac.sp  offset capacitor DAC, two binary MIM arrays
* ======================================================================

.subckt odac topp topn step selp0 selp1 selp2 selp3 selp4 selp5 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5
+            seln0 seln1 seln2 seln3 seln4 seln5 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 vss

* Unit of odac_side = 1.45 um square, set in sc_values.sp (the MIM
* minimum width is 1.14 um), 3.39 fF with its 40 aF/um edge. Its VREF/16
* step against the VREF - 0.146 V step of the sensor makes one unit
* 0.25 fF at the sensor. Each bit is one instance with m copies, so a bit
* carries one mismatch draw.

* ---------------------------------------------------------------- array on topp
xcp0  topp bp0 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=1
xcp1  topp bp1 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=2
xcp2  topp bp2 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=4
xcp3  topp bp3 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=8
xcp4  topp bp4 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=16
xcp5  topp bp5 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=32

* bottom plates see at most 62.5 mV, so one NMOS to each side suffices
xsp0  bp0 selp0  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp0  bp0 selpb0 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp1  bp1 selp1  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp1  bp1 selpb1 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2  bp2 selp2  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp2  bp2 selpb2 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp3  bp3 selp3  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp3  bp3 selpb3 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp4  bp4 selp4  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp4  bp4 selpb4 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp5  bp5 selp5  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp5  bp5 selpb5 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bottom plate routing, grows with the bit
xwp0  bp0 vss cparasitic c=1f
xwp1  bp1 vss cparasitic c=1f
xwp2  bp2 vss cparasitic c=1f
xwp3  bp3 vss cparasitic c=2f
xwp4  bp4 vss cparasitic c=3f
xwp5  bp5 vss cparasitic c=5f
xwtp  topp vss cparasitic c=2f

* ---------------------------------------------------------------- array on topn
xcn0  topn bn0 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=1
xcn1  topn bn1 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=2
xcn2  topn bn2 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=4
xcn3  topn bn3 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=8
xcn4  topn bn4 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=16
xcn5  topn bn5 cap_cmim w={odac_side*1e-6} l={odac_side*1e-6} m=32

* bottom plates see at most 62.5 mV, so one NMOS to each side suffices
xsn0  bn0 seln0  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn0  bn0 selnb0 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn1  bn1 seln1  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn1  bn1 selnb1 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2  bn2 seln2  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn2  bn2 selnb2 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn3  bn3 seln3  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn3  bn3 selnb3 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn4  bn4 seln4  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn4  bn4 selnb4 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn5  bn5 seln5  step vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn5  bn5 selnb5 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bottom plate routing, grows with the bit
xwn0  bn0 vss cparasitic c=1f
xwn1  bn1 vss cparasitic c=1f
xwn2  bn2 vss cparasitic c=1f
xwn3  bn3 vss cparasitic c=2f
xwn4  bn4 vss cparasitic c=3f
xwn5  bn5 vss cparasitic c=5f
xwtn  topn vss cparasitic c=2f

xwstep step vss cparasitic c=5f

.ends odac
