* bench receiver, AC-coupled into 100 ohm

* Each coupling capacitor starts at vbias (the pad common mode minus vcm)
* only when the bench runs .tran with uic, because an operating point would
* settle it anyway. Pass vbias={vdd/2} with vcm at 0 V for the SST driver.
.subckt receiver inp inn outp outn vcm vbias=0.35

* coupling capacitors
Ccouple_p inp outp 100n ic={vbias}
Ccouple_n inn outn 100n ic={vbias}

* termination to the common-mode node
Rterm_p outp vcm 50
Rterm_n outn vcm 50
.ends receiver
