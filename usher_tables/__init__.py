"""usher-tables: Liberty for the IHP SG13G2 sequential cells."""
