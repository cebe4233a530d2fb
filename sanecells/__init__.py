"""SKY130 3.3 V analog layout primitives"""
