* Enable held on and precharge held off, through driver resistance
ven en_src 0 {vdd}
rben en_src bias_en 1k
vpre pre_src 0 0
rpre pre_src pre 1k
