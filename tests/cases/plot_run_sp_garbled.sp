* run at 3.3 V
