.subckt hagvco VDD VSS EN VREF VCTRL B1 B0 OUT
Xreg VDD VSS VREF VRING IBIAS ringreg
Xvtoi VDD VSS EN VCTRL IBIAS ICTL vtoi
Xring VRING VSS ICTL B0 B1 RO ring
Xls VDD VRING VSS EN RO OUT lshift

* WIRE LOADS
XWvring VRING VSS cparasitic c=15f     ; rail across the ring and shifter
XWibias IBIAS VSS cparasitic c=4f      ; regulator to vtoi
XWictl ICTL VSS cparasitic c=6f        ; vtoi to the ring's diode
XWro RO VSS cparasitic c=1f            ; ring tap to the shifter, beside it
.ends hagvco
