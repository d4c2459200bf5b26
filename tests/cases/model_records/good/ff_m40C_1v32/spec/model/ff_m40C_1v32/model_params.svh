// model parameters at ff_m40C_1v32
defparam dut.gm_in = 4.7e-03;
defparam dut.v_unit = 4.000000e-04;
defparam dut.dt = 0.005;
