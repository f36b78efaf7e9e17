* Counter delay from its clock to fb, clocked as the prescaler's CMOS output drives it

Vdd vdd 0 {vdd}
Vrst rst_n_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rrst rst_n_src rst_n 1k
Vn31 n31 0 0

* 1.55 GHz clock through the prescaler's own output stage
Vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p 273p 645p)
Xclk_inv clk_mid clk_src vdd 0 sg13g2_inv_1
Xclk_drive pclk clk_mid vdd 0 sg13g2_inv_4
Cw_pclk pclk 0 10f

Xswallow vdd 0 rst_n pclk n31 0 0 0 0 mc fb band0 band1 band2 band3 swallow
Cw_mc mc 0 5f
Cmc_presc mc 0 5f
Cband0 band0 0 30f
Cband1 band1 0 30f
Cband2 band2 0 30f
Cband3 band3 0 30f
Cw_fb fb 0 40f
Cfb_pfd fb 0 10f

.option method=trap
.control
set noaskquit
* The first fb edge came at 2.01, 2.20 and 1.88 ns at typ, slow and fast (sign-off run of
* revision 5df0220), so the run stops at 3 ns rather than 4; a later edge fails the measure.
tran 5p 3n 0 5p
let half = v(vdd)[0]/2
let fb_rise = -1
meas tran fb_rise when v(fb)=$&half rise=1
let pclk_rise = -1
meas tran pclk_rise when v(pclk)=$&half rise=last to=$&fb_rise
if fb_rise < 0 or pclk_rise < 0
  echo "div_swallow: no fb edge after reset"
  quit 1
end
let swallow_delay = fb_rise - pclk_rise
echo "swallow $&pclk_rise $&fb_rise $&swallow_delay" > swallow.txt
.endc
