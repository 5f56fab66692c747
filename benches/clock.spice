* modulator clock period, 2.048 MHz
.param per={1/2.048e6}
