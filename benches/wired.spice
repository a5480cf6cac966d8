* THEDA blocks wired as in the top level, with the feedback net split at the FB gate
* (FBT on the divider side, FBG on the pair side) and the output stage on its own supply pin
.subckt theda_wired VDD VSS VDDD IBIAS INP INN REF OUT EN G50 FBT FBG VDDO
XLSEN VDD VDDD VSS EN EN_H EN_HB theda_ls
XLSG50 VDD VDDD VSS G50 G50_H G50_HB theda_ls
XBIAS VDD VSS IBIAS EN_H EN_HB VBP VBPC VBN VBNC VBPO VBNO theda_bias
XGM VDD VSS VBP VBPC VBN VBNC VBPO VBNO INP INN FBG REF GP GN theda_gm
XOUT VDDO VSS VBP VBPC VBN VBNC GP GN OUT EN_H EN_HB theda_out
XFB OUT REF FBT G50_H G50_HB VDD VSS theda_fb
.ends theda_wired
