# Project checks
