[[spec]]
name = "slew_rate"
figure = "load_step.slew_v_us"
min = 1
