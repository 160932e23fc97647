"""Phase-domain model of the PLL and the tile divider"""
