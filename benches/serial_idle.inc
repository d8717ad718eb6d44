* Serial interface held idle, so the configuration register keeps its reset values
vserial_idle serial_idle 0 0
aserial [serial_idle serial_idle serial_idle] [seq_d_sclk seq_d_sdata seq_d_load] seq_adc
* Test-pulse request held idle
vtp_request tp_request 0 0
