"""Python model of the EtaClampFrontend receive chain, fitted from block simulations."""
