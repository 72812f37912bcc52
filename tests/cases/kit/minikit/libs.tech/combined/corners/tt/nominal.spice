* Miniature nominal parameters
.param sw_special_rotweak = 0
