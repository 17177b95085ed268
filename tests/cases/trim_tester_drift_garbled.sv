// Verify window of the tester, copied for its reader's tests.

module trim_tester_window #(parameter logic [15:0] TARGET = 16'd25000);

  // VERIFY WINDOW
  localparam int LIMIT = 150;
  localparam int DRIFT_DOWN = 31;
  localparam int DRIFT_UP = 6.7;
  localparam int METER_ERROR = 33;
  localparam logic [15:0] WINDOW_HIGH = TARGET + LIMIT - DRIFT_UP - METER_ERROR;
  localparam logic [15:0] WINDOW_LOW = TARGET - LIMIT + DRIFT_DOWN + METER_ERROR;

endmodule
