"""Errflf: OTA-C follow-the-leader-feedback filters sized for SKY130 at 1.8 V."""
