// Slope that map_est restarts from after a lost lock, with mu_good and the search step forced

module map_est_restart_tb;

  `include "map_est_quiet_dut.svh"

  int goods [6] = '{18, -18, 13, 14, 21, 0};

  initial begin
    #4;
    foreach (goods[g])
      for (int step = 0; step < 4; step++) begin
        force dut.mu_good = 28'(goods[g]) <<< 20;
        force dut.search = 2'(step);
        #1 $display("restart %0d %0d %0d", goods[g], step, dut.mu_restart);
      end
    $finish(0);
  end

endmodule
