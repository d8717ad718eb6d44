* Threshold codes for enc and the model's DAC deck; the configuration register resets to them
.param code1=134 code2=176
.func code_bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
