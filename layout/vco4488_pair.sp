* the core's cross-coupled pair alone, to take the isolbox through extraction
.subckt vco4488_pair TP TN TAIL VDD VSS
xpairp TP TN TAIL TAIL sg13_lv_nmos w=90u l=0.13u ng=18     $ as in vco4488_core
xpairn TN TP TAIL TAIL sg13_lv_nmos w=90u l=0.13u ng=18     $ same as xpairp
xisol TAIL VDD VSS isolbox w=50u l=20u                      $ encloses the pair and its dummies
.ends vco4488_pair
