# calibration with +10 mV held between the comparator inputs
# the loop must null it, so the offset found after trim is +10 mV within one trim step
input_offset_mv = 10.0
