module pll_ctrl(ckr, bb, bus_address, state);
  input ckr;
  wire ckr;
  input bb;
  wire bb;
  input [1:0] bus_address;
  wire [1:0] bus_address;
  output [1:0] state;
  wire [1:0] state;
  INVx1_ASAP7_75t_R _07_ (
    .A(_02_),
    .Y(\counter.gray[1] )
  );
  (* src = "../../rtl/pll_div_counter.sv:45.5" *)
  DFFASRHQNx1_ASAP7_75t_R \counter.gray[1]$_DFF_PP0_  (
    .CLK(ckr),
    .D(_01_),
    .QN(_02_),
    .RESETN(_03_),
    .SETN(_04_)
  );
  DFFASRHQNx1_ASAP7_75t_R \counter.gray[0]$_DFFE_PP1P_  (
    .CLK(ckr),
    .D(_05_),
    .QN(_06_),
    .RESETN(_03_),
    .SETN(_04_)
  );
  DFFASRHQNx1_ASAP7_75t_R \phase[0]$_DFF_PP0_  (
    .CLK(ckr),
    .D(_08_),
    .QN(_09_),
    .RESETN(_03_),
    .SETN(_04_)
  );
  DFFASRHQNx1_ASAP7_75t_R \phase[3]$_DFF_PP0_  (
    .CLK(ckr),
    .D(_10_),
    .QN(_11_),
    .RESETN(_03_),
    .SETN(_04_)
  );
  DFFHQNx1_ASAP7_75t_R \bb_held$_DFF_N_  (
    .CLK(ckr),
    .D(bb),
    .QN(_12_)
  );
endmodule
