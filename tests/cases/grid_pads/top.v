// One kit inverter, so that the floorplan has a design to hold its rows.
module grid_pads (input a, output y);
  sg13g2_inv_1 u1 (.A(a), .Y(y));
endmodule
