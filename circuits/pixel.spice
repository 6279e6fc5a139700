* Pixel front end

.subckt pixel IN INJ HIT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTH
+ VBP_CSA VCAS VBP_FB VBN_LP VFBK VBP_PC VBP_CMP VBP_DAC VREF VBR VDD VSS

* test charge, 5.1 fF at typical so 20 ke- needs 0.63 V
XCINJ INJ IN cap_cmim w=1.8u l=1.8u

* signal chain
XCSA IN OUT VBP_CSA CAS VDD VSS csa
XFB IN OUT BASE VBP_FB VBN_LP VDD VSS feedback
XPC OUT VFBK VREF VTH VBR VCAS VBP_PC VBP_DAC BASE CAS OUTP OUTN VDD VSS precomp
XDAC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP_DAC OUTP OUTN VDD VSS trim_dac
XCMP OUTP OUTN VBP_CMP HIT VDD VSS comparator

.ends pixel
