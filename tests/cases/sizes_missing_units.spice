* test input for the layout script: fb_c1_units left out

.param ota_pair_w = 100
.param ota_pair_l = 6
.param ota_ncas_w = 6.5
.param ota_ncas_l = 1
.param ota_load_w = 3.15
.param ota_load_l = 18
.param ota_pcas_w = 13
.param ota_pcas_l = 1
.param buffer_follower_w = 14
.param buffer_follower_l = 0.5
.param ota_tail_fingers = 20
