// The calibration sequence's clocks, as rtl/vetfold_cal.sv counts them, for
// the benches that check it (tests/test_sequence_copies.py holds them to the
// logic). Included at the top of the module of sequence_tb and logic_tb.

localparam real ClockPeriod   = 100.0;
localparam int  WaitClocks    = 60;
localparam int  SettleClocks  = 8;
localparam int  DevelopClocks = 4;
localparam int  CalClocks     = 45;
localparam int  Bits          = 6;
localparam int  TimeoutClocks = 200;
localparam int  PrintLimit    = 20;
