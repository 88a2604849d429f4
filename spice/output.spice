.subckt output VDD VSS INP INN OUTP OUTN EN D5 D4 D3 D2 D1 D0 CHOP CLK CMP IB_BUF IB_DAC IB_DET

Xbuf VDD VSS INP INN OUTP OUTN EN OFSP OFSN IB_BUF cml_buf
Xdac VDD VSS D5 D4 D3 D2 D1 D0 OFSP OFSN EN IB_DAC dcc_dac
Xdet VDD VSS OUTP OUTN CHOP CLK CMP IB_DET duty_det

* wire loads
* 40 um from the tank taps
Cw_inp INP VSS 4f
Cw_inn INN VSS 4f
* 50 um from the DAC to the predriver loads
Cw_ofsp OFSP VSS 5f
Cw_ofsn OFSN VSS 5f
* 100 um from the driver to the detector taps
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f

.ends
