* THEDA instrumentation amplifier, top level
.subckt theda VDD VSS VDDD IBIAS INP INN REF OUT EN G50

* control pins into the VDD domain
XLSEN VDD VDDD VSS EN EN_H EN_HB theda_ls
XLSG50 VDD VDDD VSS G50 G50_H G50_HB theda_ls

XBIAS VDD VSS IBIAS EN_H EN_HB VBP VBPC VBN VBNC VBPO VBNO theda_bias
XGM VDD VSS VBP VBPC VBN VBNC VBPO VBNO INP INN FB REF GP GN theda_gm
XOUT VDD VSS VBP VBPC VBN VBNC GP GN OUT EN_H EN_HB theda_out
XFB OUT REF FB G50_H G50_HB VDD VSS theda_fb
.ends theda
