* run at ss, 2.97 V, 85 C, res wcs, cap wcs, hbt wcs
