* run at ss, 3 V, 25 C
