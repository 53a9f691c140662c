hagvco loop gains: V-to-I with the real ring, regulator with the ring's mean current as a replica
.param vsup={vdd} vctl=0.15 vac=1 iac=0

* SUPPLY AND INPUTS
vdd vdd 0 {vsup}
ven en 0 {vsup}
vb b 0 0
vref1 vref1_src 0 0.8
rref1 vref1_src vref1 1k
vref2 vref2_src 0 0.8
rref2 vref2_src vref2 1k
vctl1 vctrl1_src 0 {vctl}
rctl1 vctrl1_src vctrl1 1k
vctl2 vctrl2_src 0 {vctl}
rctl2 vctrl2_src vctrl2 1k

* V-TO-I LOOP
* Tian probe between the OTA output (a) and the gain device's gate (b).
xreg1 vdd 0 vref1 vring1 ibias1 ringreg
xvtoi1 vdd 0 en vctrl1 ibias1 ictl1 va1 vb1 vtoi_core
vpv1 vb1 va1 dc 0 ac {vac}
ipv1 0 va1 dc 0 ac {iac}
xring1 vring1 0 ictl1 b b ro1 ring
xls1 vdd vring1 0 en ro1 out1 lshift
xdiv1 q1 qn1 out1 qn1 vdd vdd 0 sg13g2_dfrbp_1

* REGULATOR LOOP
* Tian probe between the OTA output (a) and the pass gate (b). The ring runs on its own
* 1.0 V source here, since its DC point (all stages at mid-rail) draws neither the running
* mean current nor one that follows control. The rail carries instead two NMOS on the ring's
* bias that draw the mean starver current I_S (4 ICTL) and the VBP leg (ICTL). Their drains sit
* 0.65 V above the diode's, which adds about 40% at 0.45 V control, so each is that much
* narrower than 4 and 1 diodes.
xreg2 vdd 0 vref2 vring2 ibias2 va2 vb2 ringreg_core
vpv2 vb2 va2 dc 0 ac {vac}
ipv2 0 va2 dc 0 ac {iac}
xvtoi2 vdd 0 en vctrl2 ibias2 ictl2 vtoi
vringhold vhold 0 1.0
xring2 vhold 0 ictl2 b b ro2 ring
xmean vring2 ictl2 0 0 sg13_lv_nmos w=115u l=0.5u ng=23 ad=20.4p as=20.4p pd=128.16u ps=128.16u
xmleg vring2 ictl2 0 0 sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u

.control
set wr_singlescale
foreach control 0.15 0.45
  foreach run 1 2
    alterparam vctl=$control
    if $run = 1
      alterparam vac=1
      alterparam iac=0
      set injected = v
    else
      alterparam vac=0
      alterparam iac=1
      set injected = i
    end
    reset
    ac dec 20 100 10g
    wrdata loops_{$control}_{$injected}.txt v(va1) v(vb1) i(vpv1) v(va2) v(vb2) i(vpv2)
  end
end
.endc
.end
