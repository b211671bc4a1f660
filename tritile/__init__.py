"""SKY130 layout primitives for 3.3 V analog power blocks"""
