"""Statistical model of the slice, parametrised per corner by block simulations."""
