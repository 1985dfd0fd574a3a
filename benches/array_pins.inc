* CODE PINS OF THE FOUR CHANNELS
* Source vcC_B drives bit B of channel C from the parameter codeC. Decks that search codes alter the sources.
Vc0_0 code0_0 0 {vdd * (code0 - 2 * floor(code0 / 2))}
Vc0_1 code0_1 0 {vdd * (floor(code0 / 2) - 2 * floor(code0 / 4))}
Vc0_2 code0_2 0 {vdd * (floor(code0 / 4) - 2 * floor(code0 / 8))}
Vc0_3 code0_3 0 {vdd * (floor(code0 / 8) - 2 * floor(code0 / 16))}
Vc0_4 code0_4 0 {vdd * (floor(code0 / 16) - 2 * floor(code0 / 32))}
Vc0_5 code0_5 0 {vdd * (floor(code0 / 32) - 2 * floor(code0 / 64))}
Vc0_6 code0_6 0 {vdd * (floor(code0 / 64) - 2 * floor(code0 / 128))}
Vc0_7 code0_7 0 {vdd * (floor(code0 / 128))}
Vc1_0 code1_0 0 {vdd * (code1 - 2 * floor(code1 / 2))}
Vc1_1 code1_1 0 {vdd * (floor(code1 / 2) - 2 * floor(code1 / 4))}
Vc1_2 code1_2 0 {vdd * (floor(code1 / 4) - 2 * floor(code1 / 8))}
Vc1_3 code1_3 0 {vdd * (floor(code1 / 8) - 2 * floor(code1 / 16))}
Vc1_4 code1_4 0 {vdd * (floor(code1 / 16) - 2 * floor(code1 / 32))}
Vc1_5 code1_5 0 {vdd * (floor(code1 / 32) - 2 * floor(code1 / 64))}
Vc1_6 code1_6 0 {vdd * (floor(code1 / 64) - 2 * floor(code1 / 128))}
Vc1_7 code1_7 0 {vdd * (floor(code1 / 128))}
Vc2_0 code2_0 0 {vdd * (code2 - 2 * floor(code2 / 2))}
Vc2_1 code2_1 0 {vdd * (floor(code2 / 2) - 2 * floor(code2 / 4))}
Vc2_2 code2_2 0 {vdd * (floor(code2 / 4) - 2 * floor(code2 / 8))}
Vc2_3 code2_3 0 {vdd * (floor(code2 / 8) - 2 * floor(code2 / 16))}
Vc2_4 code2_4 0 {vdd * (floor(code2 / 16) - 2 * floor(code2 / 32))}
Vc2_5 code2_5 0 {vdd * (floor(code2 / 32) - 2 * floor(code2 / 64))}
Vc2_6 code2_6 0 {vdd * (floor(code2 / 64) - 2 * floor(code2 / 128))}
Vc2_7 code2_7 0 {vdd * (floor(code2 / 128))}
Vc3_0 code3_0 0 {vdd * (code3 - 2 * floor(code3 / 2))}
Vc3_1 code3_1 0 {vdd * (floor(code3 / 2) - 2 * floor(code3 / 4))}
Vc3_2 code3_2 0 {vdd * (floor(code3 / 4) - 2 * floor(code3 / 8))}
Vc3_3 code3_3 0 {vdd * (floor(code3 / 8) - 2 * floor(code3 / 16))}
Vc3_4 code3_4 0 {vdd * (floor(code3 / 16) - 2 * floor(code3 / 32))}
Vc3_5 code3_5 0 {vdd * (floor(code3 / 32) - 2 * floor(code3 / 64))}
Vc3_6 code3_6 0 {vdd * (floor(code3 / 64) - 2 * floor(code3 / 128))}
Vc3_7 code3_7 0 {vdd * (floor(code3 / 128))}
