# Numbers of the thesis's worked sizing that `bocsizer size --thesis` must reproduce
# (Ultra-Wideband Driver Design for 200Gb/s Mach-Zehnder Modulator in SiGe Technology, Sections 3.1.1, 3.1.2 and 3.3.1)

# 28 pH and 23 pH lines at 50 ohm (3.1-2, 3.1-3)
[base_c_ff]
value = 11.2
tolerance = 0.005

[collector_c_ff]
value = 9.2
tolerance = 0.005

# A 30 ohm termination on a 50 ohm line, "RL is 12dB" (3.1-4, corrected 3.1-5)
[reflection]
value = -0.25
tolerance = 0.0005

[return_loss_db]
value = 12.0
tolerance = 0.05

# Seven stages and 14.9 dB of peak gain (3.1-1 with Z0 = 50 ohm)
[needed_gm_ms]
value = 31.8
tolerance = 0.05

# Zero of 15 ohm and 64.1 fF of degeneration: 1 / (2 pi 15 64.1e-15) = 165.5 GHz
[zero_ghz]
value = 165.5
tolerance = 0.1
