* Pixel front end

.subckt pixel IN INJ HIT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTH
+ VBP_CSA VCAS VBP_FB VBN_LP VFBK VBP_PC VBP_CMP VBP_DAC VREF VBR VDD VSS

* test charge, 5.1 fF at typical so 20 ke- needs 0.63 V
XCINJ INJ IN cap_cmim w=1.8u l=1.8u

* Hold the filtered cascode gate and baseline to VSS. The cascode gate
* follows the drain through the cascode's overlap: with 45 fF on it the
* 1 ke- peak at OUT fell 9%, with 0.14 pF more 3%. The baseline rises with
* the feedback pair's tail in a hit, 1.5 mV at 1 ke- with 0.1 pF and
* 0.5 mV with 0.23 pF more.
XCCAS VSS CAS cap_cmim w=18.6u l=4.8u
XCBASE VSS BASE cap_cmim w=31.6u l=4.8u

* signal chain
XCSA IN OUT VBP_CSA CAS VDD VSS csa
XFB IN OUT BASE VBP_FB VBN_LP VDD VSS feedback
XPC OUT VFBK VREF VTH VBR VCAS VBP_PC VBP_DAC BASE CAS OUTP OUTN VDD VSS precomp
XDAC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP_DAC OUTP OUTN VDD VSS trim_dac
XCMP OUTP OUTN VBP_CMP HIT VDD VSS comparator

.ends pixel
