// missing-edge detector stand-in: the flag rises once no reference edge has come for
// STOP_PS and falls with the next edge; the including harness sets STOP_PS
logic ref_stop = 1'b0;
realtime stop_seen = 0;

always @(posedge ref_clk) begin
  stop_seen = $realtime;
  ref_stop = 1'b0;
end

always #50
  if ($realtime - stop_seen > STOP_PS)
    ref_stop = 1'b1;
