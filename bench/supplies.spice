* Supplies, references, clock and reset of the whole-channel benches

* supplies and references through their source impedances
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.5
Cvdd vdd 0 200p
Vlogic logic_source 0 {vdd}
Rlogic logic_source vdd_logic 0.5
Clogic vdd_logic 0 200p
Vref vref_source 0 {vref}
Rref vref_source vref {rref}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm {rcm}
Ibias ibias 0 {ibias}
Rbias ibias 0 100Meg

* 10 MHz clock and a reset held over two rising edges
Vclk clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 240n 0 240.2n {vdd})
Rrst rst_source rst_n 50
