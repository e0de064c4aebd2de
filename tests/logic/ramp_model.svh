// Ramp and comparator model for the logic benches: the comparator rises
// reset_at counts into a reset ramp and signal_at counts into a signal ramp.
int count = 0, reset_at = 12, signal_at = 100;
logic signal_half = 1'b0;

always @(posedge clk) begin
  count <= run ? count + 1 : 0;
  if (tx && !rst) signal_half <= 1'b1;
  if (rst) signal_half <= 1'b0;
end

assign comp = run && count >= (signal_half ? signal_at : reset_at);
