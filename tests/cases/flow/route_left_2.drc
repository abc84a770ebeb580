violation type: Short
	srcs: net12 net40 
	bbox = ( 20.1, 31.2 ) - ( 20.3, 31.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 PIN/VPWR 
	bbox = ( 8.0, 12.1 ) - ( 8.2, 12.3 ) on Layer met2
