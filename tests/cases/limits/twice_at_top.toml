kind = "analog"
kit = "ihp-sg13g2"
kind = "digital"
