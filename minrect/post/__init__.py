"""Post-processing of the benches"""
