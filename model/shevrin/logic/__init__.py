"""The loop control logic, one module a block of the RTL"""
