rtl/channel_config.sv
rtl/sequencer.sv
rtl/channel_logic.sv
