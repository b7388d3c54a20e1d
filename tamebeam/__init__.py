"""tamebeam: production calibration and bench measurements for the receive channel."""
