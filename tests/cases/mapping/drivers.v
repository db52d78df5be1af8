////////////////////////////////////////////////////////////////
// drivers.v  fanout tree and chain of inverters and buffers
////////////////////////////////////////////////////////////////

// Every stage is its own module and keeps its hierarchy until the cells
// are mapped. Flattened earlier, the chain's inverter pairs and every
// buffer would be optimised away.
(* keep_hierarchy *)
module drivers_inv (Y, A);
  output Y;
  input  A;
  assign Y = ~A;
endmodule

(* keep_hierarchy *)
module drivers_buf (Y, A);
  output Y;
  input  A;
  assign Y = A;
endmodule

module drivers (chain_out, tree_out, chain_in, tree_in);
  output       chain_out;
  output [5:0] tree_out;
  input        chain_in;
  input        tree_in;

  // chain
  wire [4:0] chain;
  drivers_inv chain_0 (.Y(chain[0]),  .A(chain_in));
  drivers_inv chain_1 (.Y(chain[1]),  .A(chain[0]));
  drivers_buf chain_2 (.Y(chain[2]),  .A(chain[1]));
  drivers_inv chain_3 (.Y(chain[3]),  .A(chain[2]));
  drivers_buf chain_4 (.Y(chain[4]),  .A(chain[3]));
  drivers_inv chain_5 (.Y(chain_out), .A(chain[4]));

  // fanout tree
  wire       root;
  wire [1:0] branch;
  drivers_buf tree_root (.Y(root),        .A(tree_in));
  drivers_inv branch_0  (.Y(branch[0]),   .A(root));
  drivers_inv branch_1  (.Y(branch[1]),   .A(root));
  drivers_inv leaf_0    (.Y(tree_out[0]), .A(branch[0]));
  drivers_buf leaf_1    (.Y(tree_out[1]), .A(branch[0]));
  drivers_inv leaf_2    (.Y(tree_out[2]), .A(branch[0]));
  drivers_inv leaf_3    (.Y(tree_out[3]), .A(branch[1]));
  drivers_buf leaf_4    (.Y(tree_out[4]), .A(branch[1]));
  drivers_inv leaf_5    (.Y(tree_out[5]), .A(branch[1]));
endmodule
