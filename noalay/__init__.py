"""Noalay: laygo2 layout primitives for SKY130, proved by a fully differential CCII."""
