* Threshold codes of the channel benches, chosen from the enc bench's noise
.param code1=134 code2=176
.func code_bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
