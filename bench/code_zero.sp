* Trim code 0, the self-test off and gain code 16, the state at which every row is held
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 0
vtrim3 trim3_src 0 0
vtrim4 trim4_src 0 0
vtrim5 trim5_src 0 0
vst st_src 0 0
vst_neg st_neg_src 0 0
vgain0 gain0_src 0 0
vgain1 gain1_src 0 0
vgain2 gain2_src 0 0
vgain3 gain3_src 0 0
vgain4 gain4_src 0 {vddd}
