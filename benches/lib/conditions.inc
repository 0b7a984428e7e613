* Bench conditions: light level to photocurrent, storage and clock
.param light_uw=100
.param iph = {1e-6*(24.0*(light_uw==20) + 56.2*(light_uw==50) + 107.2*(light_uw==100))}
.param vmpp = {0.900*(light_uw==20) + 0.957*(light_uw==50) + 1.000*(light_uw==100)}
.param voc = {1.087*(light_uw==20) + 1.147*(light_uw==50) + 1.194*(light_uw==100)}
