This folder holds no test, so that a pytest run on it collects nothing.
