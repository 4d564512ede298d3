"""AZ1, the folded-cascode OTA"""
